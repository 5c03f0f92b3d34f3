Makring analog macro alone, -40 dBm RF, 0 dBm LO, enables tied on
.include $ROOT/ip/makring.spice

* SUPPLY, BIAS AND STATIC ENABLES
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u
Xtie_en en vdd 0 sg13g2_tiehi
Xtie_fast fast vdd 0 sg13g2_tielo
Xtie_boost boost vdd 0 sg13g2_tielo

* LO, 0 dBm available from 50 ohm per side
Vlop lop_source 0 sin(0 0.4472 2.37g 0 0 0)
Vlon lon_source 0 sin(0 0.4472 2.37g 0 0 180)
Rlop lop_source lop 50
Rlon lon_source lon 50

* RF, -40 dBm available from 50 ohm per side
Vrfp rfp_source 0 sin(0 4.472m 2.4g 0 0 0)
Vrfn rfn_source 0 sin(0 4.472m 2.4g 0 0 180)
Rrfp rfp_source rfp 50
Rrfn rfn_source rfn 50

* LOAD
Rload ifp ifn 5k
Cloadp ifp 0 0.5p
Cloadn ifn 0 0.5p

Xtop rfp rfn lop lon ifp ifn ibias en fast boost vdd 0 makring_analog
Xpins rfp rfn lop lon ifp ifn ibias 0 makring_pins

.control
save v(ifp) v(ifn) vdd#branch
tran 10p 150n 0 20p
let if_diff = v(ifp) - v(ifn)
let supply_current = -vdd#branch
write macro.raw if_diff supply_current
.endc
.end
