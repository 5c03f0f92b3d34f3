Makring I/Q power-down current, bias current off, LO and CLK running
.include $ROOT/ip/makring_iq.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias dc 0

* LO AND RF
Vlop lop_source 0 sin(0 0.4472 4.74g 0 0 0)
Vlon lon_source 0 sin(0 0.4472 4.74g 0 0 180)
Rlop lop_source lo2p 50
Rlon lon_source lo2n 50
Vrfp rfp_source 0 sin(0 4.472m 2.4g 0 0 0)
Vrfn rfn_source 0 sin(0 4.472m 2.4g 0 0 180)
Rrfp rfp_source rfp 50
Rrfn rfn_source rfn 50

* CLOCK AND POWER-DOWN
Vclk clk_source 0 pulse(0 {vdd} 1n 100p 100p 15.525n 31.25n)
Rclk clk_source clk 50
Vpd pd_source 0 dc {vdd}
Rpd pd_source pd 50

* LOADS
Rload_i ifip ifin 5k
Cload_ip ifip 0 0.5p
Cload_in ifin 0 0.5p
Rload_q ifqp ifqn 5k
Cload_qp ifqp 0 0.5p
Cload_qn ifqn 0 0.5p

Xtop rfp rfn lo2p lo2n ifip ifin ifqp ifqn ibias pd clk ready vdd 0 makring_iq

* Two whole CLK periods at the end of the run.
.tran 20p 75n 0 20p
.meas tran idd avg i(Vdd) from=12.5n to=75n
.meas tran idd_ua param='-idd*1e6'
.end
