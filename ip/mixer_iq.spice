.subckt mixer_iq RFP RFN P0 P90 P180 P270 XIP XIN XQP XQN IBIAS EN FAST BOOST VDD VSS
Xquad_i RFP RFN XIP XIN GIP GIN VSS quad
Xquad_q RFP RFN XQP XQN GQP GQN VSS quad
Xcoupling_i P0 P180 GIP GIN VB FAST VSS lo_coupling
Xcoupling_q P90 P270 GQP GQN VB FAST VSS lo_coupling
Xbias IBIAS EN BOOST VB VDD VSS gate_bias

* HOLD CLAMPS
* The divider and lo_level wait for IBIAS, so at ss_cold the rings get no pulses until late in the
* FAST window, and their hold nodes would float up with the IF pair's gates. These hold them at the
* RF nodes' DC, VSS, until FAST falls.
XCLIP XIP FAST VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XCLIN XIN FAST VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XCLQP XQP FAST VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XCLQN XQN FAST VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* WIRE LOADS
Cwire_p0 P0 VSS 10f
Cwire_p90 P90 VSS 10f
Cwire_p180 P180 VSS 10f
Cwire_p270 P270 VSS 10f
Cwire_gip GIP VSS 5f
Cwire_gin GIN VSS 5f
Cwire_gqp GQP VSS 5f
Cwire_gqn GQN VSS 5f
Cwire_vb VB VSS 10f
.ends mixer_iq
