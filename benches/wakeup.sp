Makring wake-up from power-down against a copy with static enables
.include $ROOT/ip/makring.spice

* RELEASE PHASE
* early = 0 releases PD 0.5 ns after a CLK edge (the longest FAST window) with IBIAS on through
* power-down. early = 1 releases it 0.5 ns before an edge (the shortest window) with IBIAS switched
* on at release, so the bias current has to charge every mirror gate within that window.
.param early = 0
.param release = {early ? 31.75n : 32.75n}
.param ibias_pd = {early ? 0 : 10u}

* SUPPLY
Vdd vdd 0 {vdd}

* LO AND RF
* One ideal source per signal feeds both copies through their own 50 ohm.
Vlop lop_source 0 sin(0 0.4472 2.37g 0 0 0)
Vlon lon_source 0 sin(0 0.4472 2.37g 0 0 180)
Vrfp rfp_source 0 sin(0 4.472m 2.4g 0 0 0)
Vrfn rfn_source 0 sin(0 4.472m 2.4g 0 0 180)

* CLOCK AND POWER-DOWN
* Rising edges at 1 ns plus whole periods of 31.25 ns.
Vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 15.525n 31.25n)
Rclk clk_source clk 50
Vpd pd_source 0 pwl(0 {vdd} {release} {vdd} {release + 0.1n} 0)
Rpd pd_source pd 50
Ibias vdd ibias pwl(0 {ibias_pd} {release} {ibias_pd} {release + 0.1n} 10u)

* WOKEN COPY
Rlop lop_source lop 50
Rlon lon_source lon 50
Rrfp rfp_source rfp 50
Rrfn rfn_source rfn 50
Rload ifp ifn 5k
Cloadp ifp 0 0.5p
Cloadn ifn 0 0.5p
Xtop rfp rfn lop lon ifp ifn ibias pd clk ready vdd 0 makring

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
Xpins_static rfp_static rfn_static lop_static lon_static ifp_static ifn_static ibias_static 0
+ makring_pins

.control
save v(ifp) v(ifn) v(ifp_static) v(ifn_static) v(pd) v(xtop.fast) v(ibias)
tran 10p 250n 0 20p
let if_woken = v(ifp) - v(ifn)
let if_static = v(ifp_static) - v(ifn_static)
let pd_level = v(pd)
let fast_level = v(xtop.fast)
let ibias_pin = v(ibias)
write wakeup.raw if_woken if_static pd_level fast_level ibias_pin
.endc
.end
