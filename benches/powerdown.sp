Makring power-down current, bias current off, LO and CLK running
.include $ROOT/ip/makring.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias dc 0

* LO AND RF
Vlop lop_source 0 sin(0 0.4472 2.37g 0 0 0)
Vlon lon_source 0 sin(0 0.4472 2.37g 0 0 180)
Rlop lop_source lop 50
Rlon lon_source lon 50
Vrfp rfp_source 0 sin(0 4.472m 2.4g 0 0 0)
Vrfn rfn_source 0 sin(0 4.472m 2.4g 0 0 180)
Rrfp rfp_source rfp 50
Rrfn rfn_source rfn 50

* CLOCK AND POWER-DOWN
Vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 15.525n 31.25n)
Rclk clk_source clk 50
Vpd pd_source 0 dc {vdd}
Rpd pd_source pd 50

Rload ifp ifn 5k
Cloadp ifp 0 0.5p
Cloadn ifn 0 0.5p

Xtop rfp rfn lop lon ifp ifn ibias pd clk ready vdd 0 makring

* Three whole CLK periods at the end of the run.
.tran 10p 200n 0 20p
.meas tran idd avg i(Vdd) from=106.25n to=200n
.meas tran idd_ua param='-idd*1e6'
.end
