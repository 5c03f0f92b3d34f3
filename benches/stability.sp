Loop stability of the LO self-biased stage and of the IF common-mode feedback
* Loop gain by Tian's method, broken between FB and IN. One copy takes the voltage
* injection (a = v(fb_v)), the other the current injection (b = i(Vmeas)). Then
* T = -(1+a+b)/(2+a+b), built below as v(u)/v(w), so that 1+T = 1/v(w). The
* magnitude of T crosses unity where the real part of v(w) is 0.5.

Vdd vdd 0 {vdd}

* VOLTAGE INJECTION
Xen_v en_v vdd 0 sg13g2_tiehi
Xenb_v enb_v vdd 0 sg13g2_tielo
Xreference_v vbp_v en_v enb_v vdd 0 lo_reference
Rlo_v lo_v 0 50
Xstage_v lo_v in_v fb_v out_v pg_v vbp_v enb_v vdd 0 lo_selfbias
Vinj in_v fb_v dc 0 ac 1
Xload_vn 0 out_v 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=2
Xload_vp vdd out_v vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
Cwire_v out_v 0 2f

* CURRENT INJECTION
Xen_i en_i vdd 0 sg13g2_tiehi
Xenb_i enb_i vdd 0 sg13g2_tielo
Xreference_i vbp_i en_i enb_i vdd 0 lo_reference
Rlo_i lo_i 0 50
Xstage_i lo_i in_i fb_i out_i pg_i vbp_i enb_i vdd 0 lo_selfbias
Vmeas fb_i in_i dc 0
Iinj 0 in_i dc 0 ac 1
Xload_in 0 out_i 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=2
Xload_ip vdd out_i vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
Cwire_i out_i 0 2f

* LOOP GAIN ARITHMETIC
Vtwo two 0 dc 0 ac 2
Ea sum_a two fb_v 0 1
Hb w sum_a Vmeas 1
Vone one 0 dc 0 ac 1
Eu u one w 0 -1

* IF COMMON-MODE LOOP
* Broken between the error amplifier's diode (CTRL) and the trimmed bleeds, with the same
* voltage and current injections. The amplifier copies have their own IBIAS input device.
Xcm_en cm_en vdd 0 sg13g2_tiehi
Xcm_low cm_low vdd 0 sg13g2_tielo
Icm_v vdd nbias_v dc 10u
Xcm_bias_v nbias_v nbias_v 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
Rxp_v xp_v 0 125
Rxn_v xn_v 0 125
Xif_v xp_v xn_v ifp_v ifn_v ctrl_v ngate_v cm_enb_v nbias_v cm_en cm_low cm_low vdd 0 if_stage
Xcmfb_v ifp_v ifn_v ctrl_vo ngate_v cm_en cm_enb_v vdd 0 if_cmfb
Vcm_inj ctrl_v ctrl_vo dc 0 ac 1
Rload_v ifp_v ifn_v 5k
Cload_pv ifp_v 0 0.53p
Cload_nv ifn_v 0 0.53p

Icm_i vdd nbias_i dc 10u
Xcm_bias_i nbias_i nbias_i 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
Rxp_i xp_i 0 125
Rxn_i xn_i 0 125
Xif_i xp_i xn_i ifp_i ifn_i ctrl_i ngate_i cm_enb_i nbias_i cm_en cm_low cm_low vdd 0 if_stage
Xcmfb_i ifp_i ifn_i ctrl_io ngate_i cm_en cm_enb_i vdd 0 if_cmfb
Vcm_meas ctrl_io ctrl_i dc 0
Icm_inj 0 ctrl_i dc 0 ac 1
Rload_i ifp_i ifn_i 5k
Cload_pi ifp_i 0 0.53p
Cload_ni ifn_i 0 0.53p

Ecm_a cm_sum_a two ctrl_vo 0 1
Hcm_b cm_w cm_sum_a Vcm_meas 1
Ecm_u cm_u one cm_w 0 -1

* STAGE CURRENT
* A third copy with the loop closed, its reference on the common supply. The B source multiplies
* the stage's DC supply current by a unit AC source, which turns the bias point into an AC figure.
Xen_t en_t vdd 0 sg13g2_tiehi
Xenb_t enb_t vdd 0 sg13g2_tielo
Xreference_t vbp_t en_t enb_t vdd 0 lo_reference
Vsup_t vdd vdd_t 0
Rlo_t lo_t 0 50
Xstage_t lo_t in_t in_t out_t pg_t vbp_t enb_t vdd_t 0 lo_selfbias
Xload_tn 0 out_t 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=2
Xload_tp vdd out_t vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
Vunit unit 0 dc 0 ac 1
Bstage stage 0 V=i(Vsup_t)*1e6*v(unit)

.save v(u) v(w) v(stage) v(cm_u) v(cm_w)
.ac dec 20 1k 100g

.meas ac stage_ua find vm(stage) at=10k
.meas ac u_low find vdb(u) at=10k
.meas ac w_low find vdb(w) at=10k
.meas ac loop_gain_db param='u_low-w_low'
.meas ac crossover_hz when vr(w)=0.5
.meas ac w_cross find vm(w) when vr(w)=0.5
.meas ac phase_margin_deg param='2*asin(0.5/w_cross)*180/3.14159265'

.meas ac cmfb_u_low find vdb(cm_u) at=10k
.meas ac cmfb_w_low find vdb(cm_w) at=10k
.meas ac cmfb_loop_gain_db param='cmfb_u_low-cmfb_w_low'
.meas ac cmfb_crossover_hz when vr(cm_w)=0.5
.meas ac cmfb_w_cross find vm(cm_w) when vr(cm_w)=0.5
.meas ac cmfb_phase_margin_deg param='2*asin(0.5/cmfb_w_cross)*180/3.14159265'
.end
