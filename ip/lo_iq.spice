.subckt lo_iq LO2P LO2N P0 P90 P180 P270 NBIAS EN VDD VSS
Xdivider LO2P LO2N IP IN QP QN NBIAS EN VDD VSS lo_divider
Xlevel IP IN QP QN CIP CIN CQP CQN NBIAS EN VDD VSS lo_level
Xpulse CIP CIN CQP CQN P0 P90 P180 P270 VDD VSS lo_pulse

* WIRE LOADS
Cwire_ip IP VSS 3f
Cwire_in IN VSS 3f
Cwire_qp QP VSS 3f
Cwire_qn QN VSS 3f
Cwire_cip CIP VSS 8f
Cwire_cin CIN VSS 8f
Cwire_cqp CQP VSS 8f
Cwire_cqn CQN VSS 8f
.ends lo_iq
