Makring two-tone intermodulation, tones at 2.400 and 2.401 GHz, -25 dBm each
.include $ROOT/ip/makring.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u
Xtie_en en vdd 0 sg13g2_tiehi
Xtie_fast fast vdd 0 sg13g2_tielo
Xtie_boost boost vdd 0 sg13g2_tielo

* LO
Vlop lop_source 0 sin(0 0.4472 2.37g 0 0 0)
Vlon lon_source 0 sin(0 0.4472 2.37g 0 0 180)
Rlop lop_source lop 50
Rlon lon_source lon 50

* TWO RF TONES
* 25.15 mV peak EMF per side and tone is -25 dBm available for each. A 1 us window holds whole
* periods of both tones, the LO, and the IF tones at 29, 30, 31 and 32 MHz.
Vrfp rfp_a 0 sin(0 25.15m 2.4g 0 0 0)
Vrfp2 rfp_source rfp_a sin(0 25.15m 2.401g 0 0 0)
Vrfn rfn_a 0 sin(0 25.15m 2.4g 0 0 180)
Vrfn2 rfn_source rfn_a sin(0 25.15m 2.401g 0 0 180)
Rrfp rfp_source rfp 50
Rrfn rfn_source rfn 50

Rload ifp ifn 5k
Cloadp ifp 0 0.5p
Cloadn ifn 0 0.5p

Xtop rfp rfn lop lon ifp ifn ibias en fast boost vdd 0 makring_analog
Xpins rfp rfn lop lon ifp ifn ibias 0 makring_pins

.control
save v(ifp) v(ifn)
tran 10p 1.1u 0 20p
let if_diff = v(ifp) - v(ifn)
write two_tone.raw if_diff
.endc
.end
