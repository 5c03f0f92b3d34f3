Makring LO buffer alone, DP and DN into the mixer core
.include $ROOT/ip/mixer_core.spice
.include $ROOT/ip/quad.spice
.include $ROOT/ip/lo_final.spice
.include $ROOT/ip/lo_coupling.spice
.include $ROOT/ip/gate_bias.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u

* STATIC ENABLES
Xtie_en en vdd 0 sg13g2_tiehi
Xtie_fast fast vdd 0 sg13g2_tielo
Xtie_boost boost vdd 0 sg13g2_tielo

* LO, 0 DBM AVAILABLE PER SIDE
Vlop lop_source 0 sin(0 0.4472 2.37g 0 0 0)
Vlon lon_source 0 sin(0 0.4472 2.37g 0 0 180)
Rlop lop_source lop 50
Rlon lon_source lon 50

* DEVICE UNDER TEST
Xbuffer lop lon en dp dn vdd 0 lo_buffer
Cwire_dp dp 0 15f
Cwire_dn dn 0 15f

* NEXT STAGE
Rrfp rfp 0 50
Rrfn rfn 0 50
Cwire_rfp rfp 0 40f
Cwire_rfn rfn 0 40f
Xhold_p xp xn cap_cmim w=31.6u l=31.6u
Xhold_n xn xp cap_cmim w=31.6u l=31.6u
Cwire_xp xp 0 25f
Cwire_xn xn 0 25f
Xcore rfp rfn dp dn xp xn ibias en fast boost vdd 0 mixer_core

* DUTY DETECTORS
Bhigh_p duty_p 0 V=0.5*(1+tanh((v(dp)-{vdd/2})/0.005))
Bhigh_n duty_n 0 V=0.5*(1+tanh((v(dn)-{vdd/2})/0.005))

.save v(dp) v(dn) v(duty_p) v(duty_n)
.tran 10p 40n 0 20p

* RUNNING, 20 LO periods after 30 ns
.meas tran dp_avg avg v(duty_p) from=30n to=38.439n
.meas tran dn_avg avg v(duty_n) from=30n to=38.439n
.meas tran duty_p_pct param='dp_avg*100'
.meas tran duty_n_pct param='dn_avg*100'

* SKEW
* Each edge pair is taken within half an LO period, whichever edge comes
* first, and the two pairs are averaged, so a rise slower than the fall
* cancels and only the time offset between the sides is left.
.meas tran t_dp_rise when v(dp)={vdd/2} rise=1 td=38n
.meas tran t_dn_fall when v(dn)={vdd/2} fall=1 td=38n
.meas tran t_dp_fall when v(dp)={vdd/2} fall=1 td=38n
.meas tran t_dn_rise when v(dn)={vdd/2} rise=1 td=38n
.meas tran rise_pair param='t_dn_fall-t_dp_rise'
.meas tran fall_pair param='t_dn_rise-t_dp_fall'
.meas tran skew_rise_ps param='(rise_pair-421.94e-12*floor(rise_pair/421.94e-12+0.5))*1e12'
.meas tran skew_fall_ps param='(fall_pair-421.94e-12*floor(fall_pair/421.94e-12+0.5))*1e12'
.meas tran skew_ps param='(skew_rise_ps+skew_fall_ps)/2'
.end
