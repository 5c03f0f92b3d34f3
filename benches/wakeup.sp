Makring wake-up from power-down, both CLK phases, against static enables
.include $ROOT/ip/makring.spice

* SUPPLY
Vdd vdd 0 {vdd}

* LO AND RF
* One ideal source per signal feeds every copy through its own 50 ohm.
Vlop lop_source 0 sin(0 0.4472 2.37g 0 0 0)
Vlon lon_source 0 sin(0 0.4472 2.37g 0 0 180)
Vrfp rfp_source 0 sin(0 4.472m 2.4g 0 0 0)
Vrfn rfn_source 0 sin(0 4.472m 2.4g 0 0 180)

* CLOCK
* Rising edges at 1 ns plus whole periods of 31.25 ns.
Vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 15.525n 31.25n)

* RELEASE JUST AFTER A CLK EDGE, IBIAS ON THROUGHOUT
Vpd_after pd_after_source 0 pwl(0 {vdd} 32.75n {vdd} 32.85n 0)
Rpd_after pd_after_source pd_after 50
Rclk_after clk_source clk_after 50
Ibias_after vdd ibias_after dc 10u
Rlop_after lop_source lop_after 50
Rlon_after lon_source lon_after 50
Rrfp_after rfp_source rfp_after 50
Rrfn_after rfn_source rfn_after 50
Rload_after ifp_after ifn_after 5k
Cloadp_after ifp_after 0 0.5p
Cloadn_after ifn_after 0 0.5p
Xafter rfp_after rfn_after lop_after lon_after ifp_after ifn_after ibias_after pd_after clk_after
+ ready_after vdd 0 makring

* RELEASE JUST BEFORE A CLK EDGE, IBIAS SWITCHED ON AT RELEASE
* This gives the shortest FAST window, and the bias current has to charge every mirror gate within it.
Vpd_before pd_before_source 0 pwl(0 {vdd} 63.0n {vdd} 63.1n 0)
Rpd_before pd_before_source pd_before 50
Rclk_before clk_source clk_before 50
Ibias_before vdd ibias_before pwl(0 0 63.0n 0 63.1n 10u)
Rlop_before lop_source lop_before 50
Rlon_before lon_source lon_before 50
Rrfp_before rfp_source rfp_before 50
Rrfn_before rfn_source rfn_before 50
Rload_before ifp_before ifn_before 5k
Cloadp_before ifp_before 0 0.5p
Cloadn_before ifn_before 0 0.5p
Xbefore rfp_before rfn_before lop_before lon_before ifp_before ifn_before ibias_before pd_before clk_before
+ ready_before vdd 0 makring

* STATIC ENABLES, FOR THE FINAL GAIN
Xtie_en en_static vdd 0 sg13g2_tiehi
Xtie_fast fast_static vdd 0 sg13g2_tielo
Xtie_boost boost_static vdd 0 sg13g2_tielo
Ibias_static vdd ibias_static dc 10u
Rlop_static lop_source lop_static 50
Rlon_static lon_source lon_static 50
Rrfp_static rfp_source rfp_static 50
Rrfn_static rfn_source rfn_static 50
Rload_static ifp_static ifn_static 5k
Cloadp_static ifp_static 0 0.5p
Cloadn_static ifn_static 0 0.5p
Xstatic rfp_static rfn_static lop_static lon_static ifp_static ifn_static ibias_static en_static fast_static
+ boost_static vdd 0 makring_analog

.control
save v(ifp_after) v(ifn_after) v(ifp_before) v(ifn_before) v(ifp_static) v(ifn_static)
+ v(pd_after) v(pd_before) v(xafter.fast) v(xbefore.fast) v(ibias_after)
tran 10p 300n 0 20p
let if_after_edge = v(ifp_after) - v(ifn_after)
let if_before_edge = v(ifp_before) - v(ifn_before)
let if_static = v(ifp_static) - v(ifn_static)
let pd_after_edge = v(pd_after)
let pd_before_edge = v(pd_before)
let fast_after_edge = v(xafter.fast)
let fast_before_edge = v(xbefore.fast)
let ibias_pd = v(ibias_after)
write wakeup.raw if_after_edge if_before_edge if_static pd_after_edge pd_before_edge
+ fast_after_edge fast_before_edge ibias_pd
.endc
.end
