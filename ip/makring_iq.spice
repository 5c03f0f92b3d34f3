.subckt makring_iq RFP RFN LO2P LO2N IFIP IFIN IFQP IFQN IBIAS PD CLK READY VDD VSS
Xanalog RFP RFN LO2P LO2N IFIP IFIN IFQP IFQN IBIAS EN FAST BOOST VDD VSS makring_iq_analog
Xpins RFP RFN LO2P LO2N IFIP IFIN IFQP IFQN IBIAS VSS makring_iq_pins
Xsequencer CLK PD EN FAST BOOST READY VDD_SEQ VSS makring_seq

* SUPPLY STRAP
Rstrap_seq VDD VDD_SEQ 0.5

* WIRE LOADS
* Sequencer to both paths' enable pins
Cwire_en EN VSS 50f
Cwire_fast FAST VSS 35f
Cwire_boost BOOST VSS 35f
Cwire_clk CLK VSS 15f
Cwire_pd PD VSS 15f
.ends makring_iq

.subckt makring_iq_pins RFP RFN LO2P LO2N IFIP IFIN IFQP IFQN IBIAS VSS

* WIRE LOADS
* Pads to the analog pins
Cwire_rfp RFP VSS 40f
Cwire_rfn RFN VSS 40f
Cwire_lo2p LO2P VSS 40f
Cwire_lo2n LO2N VSS 40f
Cwire_ifip IFIP VSS 30f
Cwire_ifin IFIN VSS 30f
Cwire_ifqp IFQP VSS 30f
Cwire_ifqn IFQN VSS 30f
Cwire_ibias IBIAS VSS 40f
.ends makring_iq_pins
