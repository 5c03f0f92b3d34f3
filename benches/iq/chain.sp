Makring I/Q chain from power-down release, -40 dBm RF, 0 dBm LO at 4.74 GHz
.include $ROOT/ip/makring_iq.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias pwl(0 {ibias_pd} {release} {ibias_pd} {release + 0.1n} 10u)

* LO, 0 dBm available from 50 ohm per side
Vlop lop_source 0 sin(0 0.4472 4.74g 0 0 0)
Vlon lon_source 0 sin(0 0.4472 4.74g 0 0 180)
Rlop lop_source lo2p 50
Rlon lon_source lo2n 50

* RF, -40 dBm available from 50 ohm per side, above the LO
Vrfp rfp_source 0 sin(0 4.472m 2.4g 0 0 0)
Vrfn rfn_source 0 sin(0 4.472m 2.4g 0 0 180)
Rrfp rfp_source rfp 50
Rrfn rfn_source rfn 50

* CLOCK AND POWER-DOWN
* early = 0 releases PD 0.5 ns after the first CLK edge (the longest FAST window) with IBIAS on
* through power-down. early = 1 releases it 0.5 ns before that edge (the shortest window) with IBIAS
* switched on at release, so the bias current has to charge every mirror gate within that window.
* The operating point is taken in power-down, so the flops start reset in both cases.
* After the early release the IF amplifiers' gain still falls by about 0.06 dB an IF period at
* 290 ns at ss_cold, so that run lasts two IF periods longer, until its final gain is steady.
.param early = 0
.param release = {early ? 0.5n : 1.5n}
.param ibias_pd = {early ? 0 : 10u}
.csparam stop_time = {early ? 356.667n : 230n}
Vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 15.525n 31.25n)
Rclk clk_source clk 50
Vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release + 0.1n} 0)
Rpd pd_source pd 50

* LOADS
Rload_i ifip ifin 5k
Cload_ip ifip 0 0.5p
Cload_in ifin 0 0.5p
Rload_q ifqp ifqn 5k
Cload_qp ifqp 0 0.5p
Cload_qn ifqn 0 0.5p

Xtop rfp rfn lo2p lo2n ifip ifin ifqp ifqn ibias pd clk ready vdd 0 makring_iq

* DIVIDER LOAD NOISE
* ngspice's transient has no device noise, and a divider without any would stay balanced. This
* seeded current is the thermal noise of its 2.4 kohm loads over 5 GHz.
Inoise xtop.xanalog.xlo.ip xtop.xanalog.xlo.in dc 0 trrandom(2 100p 0 0.25u 0)

.control
save v(ifip) v(ifin) v(ifqp) v(ifqn) vdd#branch v(pd) v(xtop.fast)
tran 20p $&stop_time 0 20p
let if_i = v(ifip) - v(ifin)
let if_q = v(ifqp) - v(ifqn)
let supply_current = -vdd#branch
let pd_level = v(pd)
let fast_level = v(xtop.fast)
write iq_chain.raw if_i if_q supply_current pd_level fast_level
.endc
.end
