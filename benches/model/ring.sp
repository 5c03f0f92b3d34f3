Makring model block run: LO path and drawn core into the hold capacitor, -40 dBm RF
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Xtie_en en vdd 0 sg13g2_tiehi
Xtie_low low vdd 0 sg13g2_tielo

* LO AND RF SOURCES
Vlop lop_source 0 sin(0 0.4472 2.37g 0 0 0)
Vlon lon_source 0 sin(0 0.4472 2.37g 0 0 180)
Vrfp rfp_source 0 sin(0 4.472m 2.4g 0 0 0)
Vrfn rfn_source 0 sin(0 4.472m 2.4g 0 0 180)

* HOLD CAPACITOR LOAD
* The IF amplifier's C_h plates and the top level's wire loads, both taken from the circuit files. The
* IF amplifier's own input admittance is added by the model from its .ac run.
.subckt hold_load xp xn
@hold_plates@
@hold_wires@
.ends

* LO PATH AND CORE
.subckt ring_copy lop_source lon_source rfp_source rfn_source xp xn en low vdd
Ibias vdd ibias dc 10u
Rlop lop_source lop 50
Rlon lon_source lon 50
Rrfp rfp_source rfp 50
Rrfn rfn_source rfn 50
@ring_wires@
Xbuffer lop lon en dp dn vdd 0 lo_buffer
Xcore rfp rfn dp dn xp xn ibias en low low vdd 0 mixer_core
Xload xp xn hold_load
.ends

* OPEN AND LOADED COPIES
* The second copy has a 1 kohm test resistor across the IF side, which gives the ring's source impedance.
Xopen lop_source lon_source rfp_source rfn_source xpo xno en low vdd ring_copy
Xtest lop_source lon_source rfp_source rfn_source xpt xnt en low vdd ring_copy
Rtest xpt xnt 1k

.control
set num_threads=1
save v(xpo) v(xno) v(xpt) v(xnt) v(xopen.xcore.gp) v(xopen.xcore.gn) v(xopen.xcore.vb)
+ v(xopen.rfp) v(xopen.rfn)
tran 10p 133.333n 0 20p
let x_open = v(xpo) - v(xno)
let x_test = v(xpt) - v(xnt)
let gate_p = v(xopen.xcore.gp)
let gate_n = v(xopen.xcore.gn)
let vb = v(xopen.xcore.vb)
let rf_p = v(xopen.rfp)
let rf_n = v(xopen.rfn)
write ring.raw x_open x_test gate_p gate_n vb rf_p rf_n
.endc
.end
