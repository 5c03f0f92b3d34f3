Makring mixer core alone, LO leakage into the RF terminations
.include $ROOT/ip/lo_buffer.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u

* STATIC ENABLES
Xtie_en en vdd 0 sg13g2_tiehi
Xtie_fast fast vdd 0 sg13g2_tielo
Xtie_boost boost vdd 0 sg13g2_tielo

* LO DRIVER
* The LO reaches DP and DN through the product's own buffer, so the core sees real edges.
Vlop lop_source 0 sin(0 0.4472 2.37g 0 0 0)
Vlon lon_source 0 sin(0 0.4472 2.37g 0 0 180)
Rlop lop_source lop 50
Rlon lon_source lon 50
Xdriver lop lon en dp dn vdd 0 lo_buffer
Cwire_dp dp 0 15f
Cwire_dn dn 0 15f

* RF TERMINATIONS, SOURCE AT ZERO
Rrfp rfp 0 50
Rrfn rfn 0 50
Cwire_rfp rfp 0 40f
Cwire_rfn rfn 0 40f

* IF LOAD
* The IF amplifier's hold capacitor, two plates in antiparallel as drawn there.
Xhold_p xp xn cap_cmim w=31.6u l=31.6u
Xhold_n xn xp cap_cmim w=31.6u l=31.6u
Cwire_xp xp 0 25f
Cwire_xn xn 0 25f

Xcore rfp rfn dp dn xp xn ibias en fast boost vdd 0 mixer_core

.control
save v(rfp) v(rfn)
tran 10p 100n 0 20p
write core.raw v(rfp) v(rfn)
.endc
.end
