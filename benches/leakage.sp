Makring LO leakage into the RF terminations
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

* RF TERMINATIONS, SOURCE AT ZERO
Rrfp rfp 0 50
Rrfn rfn 0 50

Rload ifp ifn 5k
Cloadp ifp 0 0.5p
Cloadn ifn 0 0.5p

Xtop rfp rfn lop lon ifp ifn ibias en fast boost vdd 0 makring_analog
Xpins rfp rfn lop lon ifp ifn ibias 0 makring_pins

.control
save v(rfp) v(rfn) v(ifp) v(ifn)
tran 10p 100n 0 20p
let if_diff = v(ifp) - v(ifn)
write leakage.raw v(rfp) v(rfn) if_diff
.endc
.end
