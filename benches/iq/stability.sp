Makring I/Q loop stability of lo_level's first stage
* Loop gain by Tian's method, broken between FB and the NMOS gate GN, as the LO self-biased stage
* is in the single mixer's stability bench. One copy takes the voltage injection, the other the
* current injection, and T = -(1+a+b)/(2+a+b) is built as v(u)/v(w).

Vdd vdd 0 {vdd}

* PMOS BIAS
* Each copy has its own PMOS reference, lo_level's fifth of a stage PMOS at one mirror unit, since
* a shared one couples the copies and spoils the method. Each stage is loaded by the gates of the
* next stage, lo_follow, with their channels tied off.
Xlow enb vdd 0 sg13g2_tielo

* VOLTAGE INJECTION
* The divider output that drives the stage is its 2.4 kohm load to VDD.
Rsource_v in_v vdd 2.4k
Iref_v vbp_v 0 dc 10u
Xref_v vbp_v vbp_v vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
Xstage_v in_v gn_v fb_v out_v vbp_v enb vdd 0 lo_split
Vinj gn_v fb_v dc 0 ac 1
Xload_vn 0 out_v 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
Xload_vp vdd out_v vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* CURRENT INJECTION
Rsource_i in_i vdd 2.4k
Iref_i vbp_i 0 dc 10u
Xref_i vbp_i vbp_i vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
Xstage_i in_i gn_i fb_i out_i vbp_i enb vdd 0 lo_split
Vmeas fb_i gn_i dc 0
Iinj 0 gn_i dc 0 ac 1
Xload_in 0 out_i 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
Xload_ip vdd out_i vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* LOOP GAIN ARITHMETIC
Vtwo two 0 dc 0 ac 2
Ea sum_a two fb_v 0 1
Hb w sum_a Vmeas 1
Vone one 0 dc 0 ac 1
Eu u one w 0 -1

* STAGE CURRENT
* A third copy with the loop closed, its supply current made an AC figure.
Vsup_t vdd vdd_t 0
Rsource_t in_t vdd 2.4k
Iref_t vbp_t 0 dc 10u
Xref_t vbp_t vbp_t vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1
Xstage_t in_t gn_t gn_t out_t vbp_t enb vdd_t 0 lo_split
Xload_tn 0 out_t 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
Xload_tp vdd out_t vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
Vunit unit 0 dc 0 ac 1
Bcurrent current 0 V=i(Vsup_t)*1e6*v(unit)

.save v(u) v(w) v(current)
.ac dec 20 1k 100g

.meas ac stage_ua find vm(current) at=10k
.meas ac u_low find vdb(u) at=10k
.meas ac w_low find vdb(w) at=10k
.meas ac loop_gain_db param='u_low-w_low'
.meas ac crossover_hz when vr(w)=0.5
.meas ac w_cross find vm(w) when vr(w)=0.5
.meas ac phase_margin_deg param='2*asin(0.5/w_cross)*180/3.14159265'
.end
