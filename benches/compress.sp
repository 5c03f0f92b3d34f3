Makring input compression, RF power stepped every two IF periods
.include $ROOT/ip/makring.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u

* STATIC ENABLES
Xtie_en en vdd 0 sg13g2_tiehi
Xtie_fast fast vdd 0 sg13g2_tielo
Xtie_boost boost vdd 0 sg13g2_tielo

* LO
Vlop lop_source 0 sin(0 0.4472 2.37g 0 0 0)
Vlon lon_source 0 sin(0 0.4472 2.37g 0 0 180)
Rlop lop_source lop 50
Rlon lon_source lon 50

* RF STEPS
* Peak EMF per side for -40, -30, -22, -18, -16, -14, -12, -10, -8, -6, -4 and -2 dBm available.
* The first step lasts three IF periods, every later one two.
Vamplitude amplitude 0 pwl(0 4.4721m 100n 4.4721m 100.001n 14.1421m 166.667n 14.1421m
+ 166.668n 35.5234m 233.333n 35.5234m 233.334n 56.3009m 300n 56.3009m 300.001n 70.8786m
+ 366.667n 70.8786m 366.668n 89.2308m 433.333n 89.2308m 433.334n 112.335m 500n 112.335m
+ 500.001n 141.4214m 566.667n 141.4214m 566.668n 178.0389m 633.333n 178.0389m
+ 633.334n 224.1377m 700n 224.1377m 700.001n 282.1727m 766.667n 282.1727m
+ 766.668n 355.2344m 833.333n 355.2344m)
Brfp rfp_source 0 v = v(amplitude) * sin(2 * pi * 2.4g * time)
Brfn rfn_source 0 v = -v(amplitude) * sin(2 * pi * 2.4g * time)
Rrfp rfp_source rfp 50
Rrfn rfn_source rfn 50

Rload ifp ifn 5k
Cloadp ifp 0 0.5p
Cloadn ifn 0 0.5p

Xtop rfp rfn lop lon ifp ifn ibias en fast boost vdd 0 makring_analog
Xpins rfp rfn lop lon ifp ifn ibias 0 makring_pins

* TAIL SATURATION VOLTAGE
* A copy of the IF amplifier's tail device (XMT) in the testbench, its gate held by a follower at
* the IBIAS pin, which the tail's mirror gate follows with no DC current. Its V_dsat is the tail's,
* since V_dsat does not follow V_DS; the drawn tail's own parameters are lost in extraction.
Etail_gate tail_gate 0 ibias 0 1
Xtail_copy tail_gate tail_gate 0 0 sg13_lv_nmos w=122u l=0.5u ng=61

.control
save v(ifp) v(ifn) v(xtop.xif.xstage.gp) v(xtop.xif.xstage.gn) v(amplitude) v(xtop.xif.xstage.tail)
+ @n.xtail_copy.nsg13_lv_nmos[vdss]
tran 10p 833.333n 0 20p
let if_diff = v(ifp) - v(ifn)
let gate_diff = v(xtop.xif.xstage.gp) - v(xtop.xif.xstage.gn)
let rf_amplitude = v(amplitude)
let tail_margin = v(xtop.xif.xstage.tail) - @n.xtail_copy.nsg13_lv_nmos[vdss]
write compress.raw if_diff gate_diff rf_amplitude tail_margin
.endc
.end
