Makring model block run: LO at the RF terminations for one small imbalance at a time
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include @perturbed@

Vdd vdd 0 {vdd}
Xtie_en en vdd 0 sg13g2_tiehi
Xtie_low low vdd 0 sg13g2_tielo
Vlop lop_source 0 sin(0 0.4472 2.37g 0 0 0)
Vlon lon_source 0 sin(0 0.4472 2.37g 0 0 180)
Vlon_late lon_late 0 sin(0 0.4472 2.37g 0 0 @late_phase@)

* LO PATH, COUPLING, BIAS AND LOADS OF THE RING
.subckt feed_drive lop_source lon_source rfp rfn xp xn gp gn en low vdd final_offset=0 cc_extra=1e-18
Ibias vdd ibias dc 10u
Rlop lop_source lop 50
Rlon lon_source lon 50
Rrfp rfp 0 50
Rrfn rfn 0 50
@ring_wires@
Xbuffer lop lon en dp dn vdd 0 lo_buffer
Vfinal dp dp_final dc {final_offset}
Xfinal dp_final dn en op on vdd 0 lo_final
Xcoupling op on gp gn vb low 0 lo_coupling
Cextra op gp {cc_extra}
Xbias ibias en low vb vdd 0 gate_bias
@hold_plates@
@hold_wires@
.ends

* COPIES
* One imbalance each: a DC offset in series with the gate of switch XMPP (its threshold), XMPP 2 nm
* longer (both from copies of the quad written by the model), a capacitor beside one C_c, a DC offset
* at one final inverter's input, and an LO edge late by a picosecond, which is what an offset of the
* first taper inverter does to the self-biased stage's slow output. The RF source is at zero.
Xd0 lop_source lon_source rfp0 rfn0 xp0 xn0 gp0 gn0 en low vdd feed_drive
Xq0 rfp0 rfn0 xp0 xn0 gp0 gn0 0 quad
Xd1 lop_source lon_source rfp1 rfn1 xp1 xn1 gp1 gn1 en low vdd feed_drive
Xq1 rfp1 rfn1 xp1 xn1 gp1 gn1 0 quad_offset
Xd2 lop_source lon_source rfp2 rfn2 xp2 xn2 gp2 gn2 en low vdd feed_drive
Xq2 rfp2 rfn2 xp2 xn2 gp2 gn2 0 quad_long
Xd3 lop_source lon_source rfp3 rfn3 xp3 xn3 gp3 gn3 en low vdd feed_drive cc_extra=@cc_extra@
Xq3 rfp3 rfn3 xp3 xn3 gp3 gn3 0 quad
Xd4 lop_source lon_source rfp4 rfn4 xp4 xn4 gp4 gn4 en low vdd feed_drive final_offset=@final_offset@
Xq4 rfp4 rfn4 xp4 xn4 gp4 gn4 0 quad
Xd5 lop_source lon_late rfp5 rfn5 xp5 xn5 gp5 gn5 en low vdd feed_drive
Xq5 rfp5 rfn5 xp5 xn5 gp5 gn5 0 quad

.control
set num_threads=1
save v(rfp0) v(rfn0) v(rfp1) v(rfn1) v(rfp2) v(rfn2) v(rfp3) v(rfn3) v(rfp4) v(rfn4) v(rfp5) v(rfn5)
+ v(gp0) v(gn0) v(xd0.xbuffer.s1p) v(xd0.xbuffer.s1n)
tran 10p 100n 0 20p
let gate_p = v(gp0)
let gate_n = v(gn0)
let first_p = v(xd0.xbuffer.s1p)
let first_n = v(xd0.xbuffer.s1n)
write feed.raw v(rfp0) v(rfn0) v(rfp1) v(rfn1) v(rfp2) v(rfn2) v(rfp3) v(rfn3) v(rfp4) v(rfn4)
+ v(rfp5) v(rfn5) gate_p gate_n first_p first_n
.endc
.end
