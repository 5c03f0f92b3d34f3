LO driver block testbench
.option method=gear reltol=1e-4

* SUPPLIES
Vbuf vdd_buf 0 {vdd}
Vfin vdd_fin 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vvb vb 0 0.45

* LO IN ANTIPHASE
Vlop lop_src 0 dc 0 sin(0 0.447 2.37g 0 0 0)
Vlon lon_src 0 dc 0 sin(0 0.447 2.37g 0 0 180)
Rlop lop_src lop 50
Rlon lon_src lon 50

* ENABLE AND FAST-CHARGE
* EN rises at 20 ns and FAST falls 75 ns later, inside the sequencer's window.
Ven_src en_src 0 pulse(0 {vdd} 20n 100p 100p 1 2)
Ren en_src en_in 50
Xen_buf en en_in vdd_logic 0 sg13g2_buf_1
Vfast_src fast_src 0 pulse({vdd} 0 95n 100p 100p 1 2)
Rfast fast_src fast_in 50
Xfast_buf fast fast_in vdd_logic 0 sg13g2_buf_1

* DEVICE UNDER TEST
Xbuffer lop lon en dp dn vdd_buf 0 lo_buffer
Cdp dp 0 10f
Cdn dn 0 10f
Xfinal dp dn en op on vdd_fin 0 lo_final
Cop op 0 10f
Con on 0 10f
Xcoupling op on gp gn vb fast 0 lo_coupling

* RING GATE LOAD
Xgp1 0 gp 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
Xgp2 0 gp 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
Cgp gp 0 20f
Xgn1 0 gn 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
Xgn2 0 gn 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
Cgn gn 0 20f

* RECOVERY TIME CONSTANT
* A second coupling network with one ring load, stepped once by a kit buffer.
Vstep_src step_src 0 pulse(0 {vdd} 30n 100p 100p 1 2)
Rstep step_src step_in 50
Xstep_buf step step_in vdd_logic 0 sg13g2_buf_1
Xlow low vdd_logic 0 sg13g2_tielo
Xtau step low gt gtn vb low 0 lo_coupling
Xgt1 0 gt 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
Xgt2 0 gt 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
Cgt gt 0 20f
Xgtn1 0 gtn 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
Xgtn2 0 gtn 0 0 sg13_lv_nmos w=10u l=0.13u ng=4
Cgtn gtn 0 20f

* DUTY DETECTORS
Bhigh_p duty_p 0 V=0.5*(1+tanh((v(gp)-v(vb))/0.005))
Bhigh_n duty_n 0 V=0.5*(1+tanh((v(gn)-v(vb))/0.005))

.save v(gp) v(gn) v(op) v(on) v(dp) v(vb) v(gt) v(duty_p) v(duty_n) v(xbuffer.inp) i(vbuf) i(vfin)
.tran 2p 137n

* POWER-DOWN, 20 LO periods
.meas tran ibuf_pd avg i(vbuf) from=5n to=13.439n
.meas tran ifin_pd avg i(vfin) from=5n to=13.439n
.meas tran idd_pd_ua param='-(ibuf_pd+ifin_pd)*1e6'
.meas tran op_pd_max max v(op) from=5n to=13.439n
.meas tran on_pd_max max v(on) from=5n to=13.439n

* RUNNING, 40 LO periods
.meas tran ibuf avg i(vbuf) from=120n to=136.878n
.meas tran ifin avg i(vfin) from=120n to=136.878n
.meas tran p_buffer_mw param='-ibuf*vdd*1e3'
.meas tran p_final_mw param='-ifin*vdd*1e3'
.meas tran gp_max max v(gp) from=120n to=136.878n
.meas tran gp_min min v(gp) from=120n to=136.878n
.meas tran gn_max max v(gn) from=120n to=136.878n
.meas tran gn_min min v(gn) from=120n to=136.878n
.meas tran gp_pp param='gp_max-gp_min'
.meas tran gn_pp param='gn_max-gn_min'
.meas tran gp_mean avg v(gp) from=120n to=136.878n
.meas tran gp_high_v param='gp_max-0.45'
.meas tran gp_low_v param='gp_min-0.45'
.meas tran dp_avg avg v(duty_p) from=120n to=136.878n
.meas tran dn_avg avg v(duty_n) from=120n to=136.878n
.meas tran duty_p_pct param='dp_avg*100'
.meas tran duty_n_pct param='dn_avg*100'
.meas tran t_gp_rise when v(gp)=0.45 rise=1 td=130n
.meas tran t_gn_fall when v(gn)=0.45 fall=1 td=130n
.meas tran skew_ps param='(t_gn_fall-t_gp_rise)*1e12'
.meas tran in_mean avg v(xbuffer.inp) from=120n to=136.878n

* RECOVERY
.meas tran gt_early find v(gt) at=31n
.meas tran gt_late find v(gt) at=35n
.meas tran rb_tau_ns param='4/ln((gt_early-0.45)/(gt_late-0.45))'
.end
