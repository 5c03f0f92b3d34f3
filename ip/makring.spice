.subckt makring RFP RFN LOP LON IFP IFN IBIAS PD CLK READY VDD VSS
Xanalog RFP RFN LOP LON IFP IFN IBIAS EN FAST BOOST VDD VSS makring_analog
Xsequencer CLK PD EN FAST BOOST READY VDD_SEQ VSS makring_seq

* SUPPLY STRAP
* Estimated strap resistance, also used to read the sequencer's own current.
Rstrap_seq VDD VDD_SEQ 0.5

* WIRE LOADS
Cwire_en EN VSS 30f
Cwire_fast FAST VSS 20f
Cwire_boost BOOST VSS 20f
Cwire_clk CLK VSS 15f
Cwire_pd PD VSS 15f
.ends makring

.subckt makring_analog RFP RFN LOP LON IFP IFN IBIAS EN FAST BOOST VDD VSS
Xbuffer LOP LON EN DP DN VDD_LO VSS lo_buffer
Xcore RFP RFN DP DN XP XN IBIAS EN FAST BOOST VDD_CORE VSS mixer_core
Xif XP XN IFP IFN IBIAS EN FAST BOOST VDD_IF VSS if_amp

* SUPPLY STRAPS
* Estimated strap resistance per block, also used to read each block's current.
Rstrap_lo VDD VDD_LO 0.5
Rstrap_core VDD VDD_CORE 0.5
Rstrap_if VDD VDD_IF 0.5

* WIRE LOADS
* Pads to the core and the routes between blocks. Nets inside the drawn core get theirs from extraction.
Cwire_rfp RFP VSS 40f
Cwire_rfn RFN VSS 40f
Cwire_lop LOP VSS 40f
Cwire_lon LON VSS 40f
Cwire_dp DP VSS 15f
Cwire_dn DN VSS 15f
Cwire_xp XP VSS 25f
Cwire_xn XN VSS 25f
Cwire_ifp IFP VSS 30f
Cwire_ifn IFN VSS 30f
Cwire_ibias IBIAS VSS 40f
.ends makring_analog
