.subckt makring_analog RFP RFN LOP LON IFP IFN IBIAS EN FAST BOOST VDD VSS
Xbuffer LOP LON EN DP DN VDD VSS lo_buffer
Xcore RFP RFN DP DN XP XN IBIAS EN FAST BOOST VDD VSS mixer_core
Xif XP XN IFP IFN IBIAS EN FAST BOOST VDD VSS if_amp
.ends makring_analog
