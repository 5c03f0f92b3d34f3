Makring chain, -40 dBm RF, 0 dBm LO
.include $ROOT/ip/makring.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u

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

* CLOCK AND POWER-DOWN
* PD is released 0.5 ns after a CLK edge, which gives the longest FAST window.
Vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 15.525n 31.25n)
Rclk clk_source clk 50
Vpd pd_source 0 pwl(0 {vdd} 1.5n {vdd} 1.6n 0)
Rpd pd_source pd 50

* LOAD
Rload ifp ifn 5k
Cloadp ifp 0 0.5p
Cloadn ifn 0 0.5p

Xtop rfp rfn lop lon ifp ifn ibias pd clk ready vdd 0 makring

.control
save v(ifp) v(ifn) vdd#branch @r.xtop.rstrap_seq[i]
tran 10p 300n 0 20p
let if_diff = v(ifp) - v(ifn)
let supply_current = -vdd#branch
let i_makring_seq = @r.xtop.rstrap_seq[i]
write chain.raw if_diff supply_current i_makring_seq
.endc
.end
