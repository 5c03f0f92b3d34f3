.subckt makring_iq_analog RFP RFN LO2P LO2N IFIP IFIN IFQP IFQN IBIAS EN FAST BOOST VDD VSS
Xlo LO2P LO2N P0 P90 P180 P270 IBIAS EN VDD VSS lo_iq
Xcore RFP RFN P0 P90 P180 P270 XIP XIN XQP XQN IBIAS EN FAST BOOST VDD VSS mixer_iq
Xif_i XIP XIN IFIP IFIN IBIAS EN FAST BOOST VDD VSS if_amp
Xif_q XQP XQN IFQP IFQN IBIAS EN FAST BOOST VDD VSS if_amp

* WIRE LOADS
* Ring outputs to the IF amplifiers, one on either side of the core
Cwire_xip XIP VSS 15f
Cwire_xin XIN VSS 15f
Cwire_xqp XQP VSS 15f
Cwire_xqn XQN VSS 15f
Cwire_ibias IBIAS VSS 30f
.ends makring_iq_analog
