Makring input compression around the 1 dB point, for the mismatch seeds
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
* Peak EMF per side for -40, -30, -12, -10, -8, -6 and -4 dBm available, the two lowest for the
* small-signal gain. The first step lasts three IF periods, every later one two.
Vamplitude amplitude 0 pwl(0 4.4721m 100n 4.4721m 100.001n 14.1421m 166.667n 14.1421m
+ 166.668n 112.335m 233.333n 112.335m 233.334n 141.4214m 300n 141.4214m
+ 300.001n 178.0389m 366.667n 178.0389m 366.668n 224.1377m 433.333n 224.1377m
+ 433.334n 282.1727m 500n 282.1727m)
Brfp rfp_source 0 v = v(amplitude) * sin(2 * pi * 2.4g * time)
Brfn rfn_source 0 v = -v(amplitude) * sin(2 * pi * 2.4g * time)
Rrfp rfp_source rfp 50
Rrfn rfn_source rfn 50

Rload ifp ifn 5k
Cloadp ifp 0 0.5p
Cloadn ifn 0 0.5p

Xtop rfp rfn lop lon ifp ifn ibias en fast boost vdd 0 makring_analog
Xpins rfp rfn lop lon ifp ifn ibias 0 makring_pins

.control
save v(ifp) v(ifn) v(amplitude)
tran 10p 500n 0 20p
let if_diff = v(ifp) - v(ifn)
let rf_amplitude = v(amplitude)
write compress_mismatch.raw if_diff rf_amplitude
.endc
.end
