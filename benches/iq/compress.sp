Makring I/Q input compression and quadrature, RF power stepped
.include $ROOT/ip/makring_iq.spice

* SWEEP
* sweep = 1 steps the RF through -40, -14, -9 and -4 dBm available, 100 ns for the first step and
* 1.5 IF periods for each later one, and the last IF period of each is measured. sweep = 0 holds
* -40 dBm for four IF periods, so that both paths have settled after FAST, for the quadrature alone.
.param sweep = 1
.param first = {sweep ? 100n : 133.333n}
.csparam stop_time = {sweep ? 250n : 133.333n}

Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u

* ENABLES
* EN held high, and FAST and BOOST high for the first 40 ns through kit buffers, about the shortest
* window that the sequencer gives.
Xtie_en en vdd 0 sg13g2_tiehi
Vfast fast_source 0 pwl(0 {vdd} 40n {vdd} 40.1n 0)
Rfast fast_source fast_in 50
Xfast_buffer fast fast_in vdd 0 sg13g2_buf_1
Rboost fast_source boost_in 50
Xboost_buffer boost boost_in vdd 0 sg13g2_buf_1

* LO, 4.74 GHz, 0 dBm available from 50 ohm per side
Vlop lop_source 0 sin(0 0.4472 4.74g 0 0 0)
Vlon lon_source 0 sin(0 0.4472 4.74g 0 0 180)
Rlop lop_source lo2p 50
Rlon lon_source lo2n 50

* RF STEPS
* Peak EMF per side for -40, -14, -9 and -4 dBm available.
Vamplitude amplitude 0 pwl(0 4.4721m {first} 4.4721m {first + 1p} 89.2301m {first + 50n} 89.2301m
+ {first + 50.001n} 158.6761m {first + 100n} 158.6761m {first + 100.001n} 282.1704m {first + 150n} 282.1704m)
Brfp rfp_source 0 v = v(amplitude) * sin(2 * pi * 2.4g * time)
Brfn rfn_source 0 v = -v(amplitude) * sin(2 * pi * 2.4g * time)
Rrfp rfp_source rfp 50
Rrfn rfn_source rfn 50

* LOADS
Rload_i ifip ifin 5k
Cload_ip ifip 0 0.5p
Cload_in ifin 0 0.5p
Rload_q ifqp ifqn 5k
Cload_qp ifqp 0 0.5p
Cload_qn ifqn 0 0.5p

Xtop rfp rfn lo2p lo2n ifip ifin ifqp ifqn ibias en fast boost vdd 0 makring_iq_analog
Xpins rfp rfn lo2p lo2n ifip ifin ifqp ifqn ibias 0 makring_iq_pins

* DIVIDER LOAD NOISE
* ngspice's transient has no device noise, and a divider without any would stay balanced. This
* seeded current is the thermal noise of its 2.4 kohm loads over 5 GHz.
Inoise xtop.xlo.ip xtop.xlo.in dc 0 trrandom(2 100p 0 0.25u 0)

.control
save v(ifip) v(ifin) v(ifqp) v(ifqn) v(amplitude) v(xtop.xip) v(xtop.xin) v(xtop.xqp) v(xtop.xqn)
tran 20p $&stop_time 0 20p
let if_i = v(ifip) - v(ifin)
let if_q = v(ifqp) - v(ifqn)
let hold_i = v(xtop.xip) - v(xtop.xin)
let hold_q = v(xtop.xqp) - v(xtop.xqn)
let rf_amplitude = v(amplitude)
write iq_compress.raw if_i if_q hold_i hold_q rf_amplitude
.endc
.end
