.subckt makring RFP RFN LOP LON IFP IFN IBIAS PD CLK READY VDD VSS
Xanalog RFP RFN LOP LON IFP IFN IBIAS EN FAST BOOST VDD VSS makring_analog
Xpins RFP RFN LOP LON IFP IFN IBIAS VSS makring_pins
Xsequencer CLK PD EN FAST BOOST READY VDD_SEQ VSS makring_seq

* SUPPLY STRAP
* Estimated strap resistance, also used to read the sequencer's own current.
Rstrap_seq VDD VDD_SEQ 0.5

* WIRE LOADS
* Sequencer to the macro's enable pins
Cwire_en EN VSS 30f
Cwire_fast FAST VSS 20f
Cwire_boost BOOST VSS 20f
Cwire_clk CLK VSS 15f
Cwire_pd PD VSS 15f
.ends makring

.subckt makring_pins RFP RFN LOP LON IFP IFN IBIAS VSS

* WIRE LOADS
* Pads to the macro's pins. The routes between the blocks come from the macro's extraction.
Cwire_rfp RFP VSS 40f
Cwire_rfn RFN VSS 40f
Cwire_lop LOP VSS 40f
Cwire_lon LON VSS 40f
Cwire_ifp IFP VSS 30f
Cwire_ifn IFN VSS 30f
Cwire_ibias IBIAS VSS 40f
.ends makring_pins
