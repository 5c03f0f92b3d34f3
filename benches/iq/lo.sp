Makring I/Q LO lines at the RF port and ring gate pulses, RF source at zero
.include $ROOT/ip/makring_iq.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u

* ENABLES
* EN held high, and FAST and BOOST high for the first 15 ns through kit buffers, so that VB and the
* gate nodes start from their operating point.
Xtie_en en vdd 0 sg13g2_tiehi
Vfast fast_source 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
Rfast fast_source fast_in 50
Xfast_buffer fast fast_in vdd 0 sg13g2_buf_1
Rboost fast_source boost_in 50
Xboost_buffer boost boost_in vdd 0 sg13g2_buf_1

* LO, 4.74 GHz, 0 dBm available from 50 ohm per side
Vlop lop_source 0 sin(0 0.4472 4.74g 0 0 0)
Vlon lon_source 0 sin(0 0.4472 4.74g 0 0 180)
Rlop lop_source lo2p 50
Rlon lon_source lo2n 50

* RF TERMINATIONS, SOURCE AT ZERO
Rrfp rfp 0 50
Rrfn rfn 0 50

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
save v(rfp) v(rfn) v(xtop.xcore.gip) v(xtop.xcore.gqp) v(xtop.xcore.gin) v(xtop.xcore.gqn) v(xtop.xcore.vb)
tran 10p 40n 0 10p
let gate_ip = v(xtop.xcore.gip)
let gate_qp = v(xtop.xcore.gqp)
let gate_in = v(xtop.xcore.gin)
let gate_qn = v(xtop.xcore.gqn)
let vb = v(xtop.xcore.vb)
write iq_lo.raw v(rfp) v(rfn) gate_ip gate_qp gate_in gate_qn vb
.endc
.end
