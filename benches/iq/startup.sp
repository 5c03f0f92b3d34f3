Makring I/Q LO path start-up after enable: divider and first stages of lo_level
.include $ROOT/ip/makring_iq.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u

* ENABLE AT 10 NS
* FAST and BOOST fall 62.5 ns later, the shortest window that the sequencer gives.
Ven en_source 0 pulse(0 {vdd} 10n 100p 100p 1 2)
Ren en_source en_in 50
Xen_buffer en en_in vdd 0 sg13g2_buf_1
Vfast fast_source 0 pwl(0 {vdd} 72.5n {vdd} 72.6n 0)
Rfast fast_source fast_in 50
Xfast_buffer fast fast_in vdd 0 sg13g2_buf_1
Vboost boost_source 0 pwl(0 0 10n 0 10.1n {vdd} 72.5n {vdd} 72.6n 0)
Rboost boost_source boost_in 50
Xboost_buffer boost boost_in vdd 0 sg13g2_buf_1

* LO, 4.74 GHz, 0 dBm available from 50 ohm per side, running through power-down
Vlop lop_source 0 sin(0 0.4472 4.74g 0 0 0)
Vlon lon_source 0 sin(0 0.4472 4.74g 0 0 180)
Rlop lop_source lo2p 50
Rlon lon_source lo2n 50

* LO PATH WITH ITS RINGS
* The rings' outputs are held by the IF amplifiers' 3 pF hold plates, which is all that the LO
* path sees of them.
Rrfp rfp 0 50
Rrfn rfn 0 50
Xlo lo2p lo2n p0 p90 p180 p270 ibias en vdd 0 lo_iq
Xcore rfp rfn p0 p90 p180 p270 xip xin xqp xqn ibias en fast boost vdd 0 mixer_iq
Xhold_i1 xip xin cap_cmim w=31.6u l=31.6u
Xhold_i2 xin xip cap_cmim w=31.6u l=31.6u
Xhold_q1 xqp xqn cap_cmim w=31.6u l=31.6u
Xhold_q2 xqn xqp cap_cmim w=31.6u l=31.6u

* DIVIDER LOAD NOISE
* ngspice's transient has no device noise, and a divider without any would stay balanced. This
* seeded current is the thermal noise of its 2.4 kohm loads over 5 GHz.
Inoise xlo.ip xlo.in dc 0 trrandom(2 100p 0 0.25u 0)

.control
save v(en) v(lo2p) v(xlo.ip) v(xlo.in) v(xlo.xlevel.gip) v(xlo.xlevel.gqp)
tran 5p 60n 0 10p
let enable = v(en)
let clock = v(lo2p)
let output = v(xlo.ip) - v(xlo.in)
let bias_ip = v(xlo.xlevel.gip)
let bias_qp = v(xlo.xlevel.gqp)
write iq_startup.raw enable clock output bias_ip bias_qp
.endc
.end
