.subckt mixer_core RFP RFN DP DN XP XN IBIAS EN FAST BOOST VDD VSS
Xquad RFP RFN XP XN GP GN VSS quad
Xfinal DP DN EN OP ON VDD VSS lo_final
Xcoupling OP ON GP GN VB FAST VSS lo_coupling
Xbias IBIAS EN BOOST VB VDD VSS gate_bias
.ends mixer_core
