Makring I/Q divider range, five LO frequencies and one copy without LO
.param lo_peak = 0.4472

Vdd vdd 0 {vdd}
Ibias vdd nbias dc 10u
Xbias nbias nbias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
Xtie_en en vdd 0 sg13g2_tiehi

* DIVIDER COPIES
* Each copy drives its own lo_level and lo_pulse, with 40 fF per pulse output for the coupling
* capacitor in series with the ring gates.
.subckt divider_copy lop lon ip in nbias en vdd vss
Xdivider lop lon ip in qp qn nbias en vdd vss lo_divider
Xlevel ip in qp qn cip cin cqp cqn nbias en vdd vss lo_level
Xpulse cip cin cqp cqn p0 p90 p180 p270 vdd vss lo_pulse
Cwire_ip ip vss 3f
Cwire_in in vss 3f
Cwire_qp qp vss 3f
Cwire_qn qn vss 3f
Cload_p0 p0 vss 40f
Cload_p90 p90 vss 40f
Cload_p180 p180 vss 40f
Cload_p270 p270 vss 40f
.ends divider_copy

Vlop0 lop0_source 0 sin(0 {lo_peak} 3.5g 0 0 0)
Vlon0 lon0_source 0 sin(0 {lo_peak} 3.5g 0 0 180)
Rlop0 lop0_source lop0 50
Rlon0 lon0_source lon0 50
Xcopy0 lop0 lon0 ip0 in0 nbias en vdd 0 divider_copy

Vlop1 lop1_source 0 sin(0 {lo_peak} 4g 0 0 0)
Vlon1 lon1_source 0 sin(0 {lo_peak} 4g 0 0 180)
Rlop1 lop1_source lop1 50
Rlon1 lon1_source lon1 50
Xcopy1 lop1 lon1 ip1 in1 nbias en vdd 0 divider_copy

Vlop2 lop2_source 0 sin(0 {lo_peak} 4.74g 0 0 0)
Vlon2 lon2_source 0 sin(0 {lo_peak} 4.74g 0 0 180)
Rlop2 lop2_source lop2 50
Rlon2 lon2_source lon2 50
Xcopy2 lop2 lon2 ip2 in2 nbias en vdd 0 divider_copy

Vlop3 lop3_source 0 sin(0 {lo_peak} 6g 0 0 0)
Vlon3 lon3_source 0 sin(0 {lo_peak} 6g 0 0 180)
Rlop3 lop3_source lop3 50
Rlon3 lon3_source lon3 50
Xcopy3 lop3 lon3 ip3 in3 nbias en vdd 0 divider_copy

Vlop4 lop4_source 0 sin(0 {lo_peak} 6.5g 0 0 0)
Vlon4 lon4_source 0 sin(0 {lo_peak} 6.5g 0 0 180)
Rlop4 lop4_source lop4 50
Rlon4 lon4_source lon4 50
Xcopy4 lop4 lon4 ip4 in4 nbias en vdd 0 divider_copy

* IDLE COPY
* LO pins terminated in 50 ohm with no source, to show whether the divider runs free.
Rlop5 lop5 0 50
Rlon5 lon5 0 50
Xcopy5 lop5 lon5 ip5 in5 nbias en vdd 0 divider_copy

* DIVIDER LOAD NOISE
* ngspice's transient has no device noise, and a divider without any would stay balanced. This
* seeded current is the thermal noise of its 2.4 kohm loads over 5 GHz, one source a copy.
Inoise0 ip0 in0 dc 0 trrandom(2 100p 0 0.25u 0)
Inoise1 ip1 in1 dc 0 trrandom(2 100p 0 0.25u 0)
Inoise2 ip2 in2 dc 0 trrandom(2 100p 0 0.25u 0)
Inoise3 ip3 in3 dc 0 trrandom(2 100p 0 0.25u 0)
Inoise4 ip4 in4 dc 0 trrandom(2 100p 0 0.25u 0)
Inoise5 ip5 in5 dc 0 trrandom(2 100p 0 0.25u 0)

.control
save v(lop0) v(lop1) v(lop2) v(lop3) v(lop4) v(ip0) v(in0) v(ip1) v(in1) v(ip2) v(in2) v(ip3) v(in3)
+ v(ip4) v(in4) v(ip5) v(in5)
tran 5p 12n 0 5p
let clock0 = v(lop0)
let clock1 = v(lop1)
let clock2 = v(lop2)
let clock3 = v(lop3)
let clock4 = v(lop4)
let output0 = v(ip0) - v(in0)
let output1 = v(ip1) - v(in1)
let output2 = v(ip2) - v(in2)
let output3 = v(ip3) - v(in3)
let output4 = v(ip4) - v(in4)
let output_idle = v(ip5) - v(in5)
write iq_divider.raw clock0 clock1 clock2 clock3 clock4 output0 output1 output2 output3 output4 output_idle
.endc
.end
