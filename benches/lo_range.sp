Makring analog macro alone, -40 dBm RF, LO level set by lo_dbm, enables tied on
.include $ROOT/ip/makring.spice

* LO available power, both sides together
.param lo_dbm = 0

* SUPPLY, BIAS AND STATIC ENABLES
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u
Xtie_en en vdd 0 sg13g2_tiehi
Xtie_fast fast vdd 0 sg13g2_tielo
Xtie_boost boost vdd 0 sg13g2_tielo

* LO FROM 50 OHM PER SIDE
* 0.4472 V peak per side is 0 dBm available.
Vlop lop_source 0 sin(0 {0.4472 * pow(10, lo_dbm / 20)} 2.37g 0 0 0)
Vlon lon_source 0 sin(0 {0.4472 * pow(10, lo_dbm / 20)} 2.37g 0 0 180)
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

* The run starts from the operating point with the enables on, so the gain has settled within a
* few nanoseconds. One IF period after 20 ns is taken.
.control
save v(ifp) v(ifn) vdd#branch
tran 10p 55n 0 20p
let if_diff = v(ifp) - v(ifn)
let supply_current = -vdd#branch
write lo_range.raw if_diff supply_current
.endc
.end
