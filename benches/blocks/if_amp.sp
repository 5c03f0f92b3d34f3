if_amp block testbench
.option method=gear reltol=1e-4
.param f_if=30e6 t_if={1/30e6} f_hf=4.71e9

* SUPPLIES
VDD vdd 0 {vdd}
VEN enh 0 {vdd}
VSA supa 0 {vdd}
VSD supd 0 {vdd}

* BIAS UNITS
* Each amplifier copy has its own IBIAS input device, fed with 10 uA from VDD.
.subckt ibias_unit nbias vdd
I1 vdd nbias 10u
XU nbias nbias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
.ends

* IF LOAD
.subckt if_load p n
R1 p n 5k
C1 p 0 0.5p
C2 n 0 0.5p
.ends

* SLIDING TONE FIT
* Integrates x*cos and x*sin into 1 nF and subtracts the same integrals delayed by one IF period.
.subckt tone_fit x amp
BC 0 ic i=v(x)*cos(2*pi*f_if*time)
BS 0 is i=v(x)*sin(2*pi*f_if*time)
CC ic 0 1n
CS is 0 1n
RC ic 0 1e9
RS is 0 1e9
EC icb 0 ic 0 1
ES isb 0 is 0 1
TC icb 0 icd 0 z0=50 td={t_if}
TS isb 0 isd 0 z0=50 td={t_if}
RCD icd 0 50
RSD isd 0 50
BA amp 0 v=2e-9/t_if*sqrt((v(ic)-v(icd))**2+(v(is)-v(isd))**2)
.ends

* STEADY COPY
* Small-signal gain, power, tail and pair bias at 20 mV EMF.
XIR nbr vdd ibias_unit
BRP srp 0 v=10m*sin(2*pi*f_if*time)
BRN srn 0 v=-10m*sin(2*pi*f_if*time)
RRP srp xpr 125
RRN srn xnr 125
RRE enh enr 50
RRF 0 fastr 50
RRB 0 boostr 50
XR xpr xnr ifpr ifnr nbr enr fastr boostr supa 0 if_amp
XLR ifpr ifnr if_load
BRD dr 0 v=v(ifpr)-v(ifnr)
XFR dr ampr tone_fit

* COMPRESSION COPY
* EMF steps every two IF periods, each figure taken over the second period.
XIA nba vdd ibias_unit
VSTEP step 0 pwl(0 10m 99.9n 10m 100n 71m 166.57n 71m 166.67n 84m 233.23n 84m 233.33n 100m 299.9n 100m 300n 119m 366.57n 119m 366.67n 141m 433.23n 141m 433.33n 168m 499.9n 168m 500n 200m 566.57n 200m 566.67n 237m 633.23n 237m 633.33n 282m)
BAP sap 0 v=0.5*v(step)*sin(2*pi*f_if*time)
BAN san 0 v=-0.5*v(step)*sin(2*pi*f_if*time)
RAP sap xpa 125
RAN san xna 125
RAE enh ena 50
RAF 0 fasta 50
RAB 0 boosta 50
XA xpa xna ifpa ifna nba ena fasta boosta vdd 0 if_amp
XLA ifpa ifna if_load
BAI dai 0 v=v(xpa)-v(xna)
BAO dao 0 v=v(ifpa)-v(ifna)
XFI dai cmp_in tone_fit
XFO dao cmp_out tone_fit

* WAKE-UP COPY
* EN rises at zero, FAST and BOOST drop together at 62.5 ns.
XIB nbb vdd ibias_unit
BBP sbp 0 v=10m*sin(2*pi*f_if*time)
BBN sbn 0 v=-10m*sin(2*pi*f_if*time)
RBP sbp xpb 125
RBN sbn xnb 125
VBE ebs 0 pwl(0 0 100p {vdd})
VBF fbs 0 pwl(0 {vdd} 62.5n {vdd} 62.6n 0)
VBB bbs 0 pwl(0 0 100p {vdd} 62.5n {vdd} 62.6n 0)
RBE ebs enb 50
RBF fbs fastb 50
RBB bbs boostb 50
XB xpb xnb ifpb ifnb nbb enb fastb boostb vdd 0 if_amp
XLB ifpb ifnb if_load
BBD db 0 v=v(ifpb)-v(ifnb)
XFB db ampb tone_fit
BWE wake_err 0 v=abs(20*log10(max(abs(v(ampb)),1e-6)/max(abs(v(ampr)),1e-6)))

* HIGH-FREQUENCY COPY
* 113 mV EMF at 30 MHz and 4.71 GHz (3LO-RF) together, gated off after 200 ns to relax the time step.
XIC nbc vdd ibias_unit
BCP scp 0 v=56.5m*(sin(2*pi*f_if*time)+(time<200n ? sin(2*pi*f_hf*time) : 0))
BCN scn 0 v=-56.5m*(sin(2*pi*f_if*time)+(time<200n ? sin(2*pi*f_hf*time) : 0))
RCP scp xpc 125
RCN scn xnc 125
RCE enh enc 50
RCF 0 fastc 50
RCB 0 boostc 50
XC xpc xnc ifpc ifnc nbc enc fastc boostc vdd 0 if_amp
XLC ifpc ifnc if_load
BGC gc 0 v=(v(xc.xstage.gp)-v(xc.xstage.gn))*cos(2*pi*f_if*time)
BGS gs 0 v=(v(xc.xstage.gp)-v(xc.xstage.gn))*sin(2*pi*f_if*time)
BHC hc 0 v=(v(xc.xstage.gp)-v(xc.xstage.gn))*cos(2*pi*f_hf*time)
BHS hs 0 v=(v(xc.xstage.gp)-v(xc.xstage.gn))*sin(2*pi*f_hf*time)

* POWER-DOWN COPY
XID nbd vdd ibias_unit
RDE 0 end 50
RDF enh fastd 50
RDB 0 boostd 50
XD xpd xnd ifpd ifnd nbd end fastd boostd supd 0 if_amp
RDP xpd 0 125
RDN xnd 0 125
XLD ifpd ifnd if_load

* NBIAS CHARGING
* IBIAS steps from zero at t=0 into one unit device, with and without the amplifier on the net.
* The capacitance is taken from the time to 0.1 V, where the unit device still conducts almost nothing.
IEC vdd nbe pwl(0 0 100p 10u)
XUE nbe nbe 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
XE 0 0 ifpe ifne nbe enh 0 0 vdd 0 if_amp
XLE ifpe ifne if_load
IFC vdd nbf pwl(0 0 100p 10u)
XUF nbf nbf 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
BNE nb_err 0 v=v(nbr)-v(nbe)

.tran 20p 700n
.save v(ampr) v(ampb) v(wake_err) v(cmp_in) v(cmp_out) v(gc) v(gs) v(hc) v(hs) v(nbe) v(nbf) v(nb_err)
+ i(VSA) i(VSD) v(xr.xstage.tail) v(xr.xstage.gp) v(xr.xstage.cm) v(ifpr) v(ifnr)
+ @n.xr.xstage.xmt.nsg13_lv_nmos[vdss] @n.xr.xstage.xm1.nsg13_lv_nmos[vth] @n.xr.xstage.xm1.nsg13_lv_nmos[vdss]

* GAIN AND BIAS
.meas tran amp_out find v(ampr) at=650n
.meas tran gain_db param='20*log10(amp_out/20m)'
.meas tran ifamp_power_uw avg par('-1e6*{vdd}*i(VSA)') from=600n to=700n
.meas tran tail_vds_mv find par('1e3*v(xr.xstage.tail)') at=650n
.meas tran tail_vdsat find @n.xr.xstage.xmt.nsg13_lv_nmos[vdss] at=650n
.meas tran tail_vds_margin_mv param='tail_vds_mv-1e3*tail_vdsat'
.meas tran pair_vgs find par('v(xr.xstage.gp)-v(xr.xstage.tail)') at=650n
.meas tran pair_vds find par('v(ifnr)-v(xr.xstage.tail)') at=650n
.meas tran pair_vth find @n.xr.xstage.xm1.nsg13_lv_nmos[vth] at=650n
.meas tran pair_vdsat find @n.xr.xstage.xm1.nsg13_lv_nmos[vdss] at=650n
.meas tran pair_vov_mv param='1e3*(pair_vgs-pair_vth)'
.meas tran pair_vds_margin_mv param='1e3*(pair_vds-pair_vdsat)'
.meas tran cm_mv find par('1e3*v(xr.xstage.cm)') at=650n
.meas tran out_cm_mv find par('500*(v(ifpr)+v(ifnr))') at=650n

* COMPRESSION
.meas tran in0 find v(cmp_in) at=99.95n
.meas tran out0 find v(cmp_out) at=99.95n
.meas tran in1 find v(cmp_in) at=166.62n
.meas tran out1 find v(cmp_out) at=166.62n
.meas tran in2 find v(cmp_in) at=233.28n
.meas tran out2 find v(cmp_out) at=233.28n
.meas tran in3 find v(cmp_in) at=299.95n
.meas tran out3 find v(cmp_out) at=299.95n
.meas tran in4 find v(cmp_in) at=366.62n
.meas tran out4 find v(cmp_out) at=366.62n
.meas tran in5 find v(cmp_in) at=433.28n
.meas tran out5 find v(cmp_out) at=433.28n
.meas tran in6 find v(cmp_in) at=499.95n
.meas tran out6 find v(cmp_out) at=499.95n
.meas tran in7 find v(cmp_in) at=566.62n
.meas tran out7 find v(cmp_out) at=566.62n
.meas tran in8 find v(cmp_in) at=633.28n
.meas tran out8 find v(cmp_out) at=633.28n
.meas tran in9 find v(cmp_in) at=699.95n
.meas tran out9 find v(cmp_out) at=699.95n
.meas tran comp0_db param='20*log10(out0*in0/(in0*out0))'
.meas tran comp1_db param='20*log10(out1*in0/(in1*out0))'
.meas tran comp2_db param='20*log10(out2*in0/(in2*out0))'
.meas tran comp3_db param='20*log10(out3*in0/(in3*out0))'
.meas tran comp4_db param='20*log10(out4*in0/(in4*out0))'
.meas tran comp5_db param='20*log10(out5*in0/(in5*out0))'
.meas tran comp6_db param='20*log10(out6*in0/(in6*out0))'
.meas tran comp7_db param='20*log10(out7*in0/(in7*out0))'
.meas tran comp8_db param='20*log10(out8*in0/(in8*out0))'
.meas tran comp9_db param='20*log10(out9*in0/(in9*out0))'
.meas tran p1db_in_mv param='1e3*(comp1_db<=-1 ? in0*10**(log10(in1/in0)*(-1-comp0_db)/(comp1_db-comp0_db)) : (comp2_db<=-1 ? in1*10**(log10(in2/in1)*(-1-comp1_db)/(comp2_db-comp1_db)) : (comp3_db<=-1 ? in2*10**(log10(in3/in2)*(-1-comp2_db)/(comp3_db-comp2_db)) : (comp4_db<=-1 ? in3*10**(log10(in4/in3)*(-1-comp3_db)/(comp4_db-comp3_db)) : (comp5_db<=-1 ? in4*10**(log10(in5/in4)*(-1-comp4_db)/(comp5_db-comp4_db)) : (comp6_db<=-1 ? in5*10**(log10(in6/in5)*(-1-comp5_db)/(comp6_db-comp5_db)) : (comp7_db<=-1 ? in6*10**(log10(in7/in6)*(-1-comp6_db)/(comp7_db-comp6_db)) : (comp8_db<=-1 ? in7*10**(log10(in8/in7)*(-1-comp7_db)/(comp8_db-comp7_db)) : (comp9_db<=-1 ? in8*10**(log10(in9/in8)*(-1-comp8_db)/(comp9_db-comp8_db)) : (-1))))))))))'

* HIGH-FREQUENCY PRODUCT AT THE PAIR GATES
.meas tran gate_if_c integ v(gc) from=100n to={100n+t_if}
.meas tran gate_if_s integ v(gs) from=100n to={100n+t_if}
.meas tran gate_hf_c integ v(hc) from=100n to={100n+t_if}
.meas tran gate_hf_s integ v(hs) from=100n to={100n+t_if}
.meas tran hf_below_if_db param='10*log10((gate_if_c**2+gate_if_s**2)/(gate_hf_c**2+gate_hf_s**2))'

* WAKE-UP
.meas tran wake_ns when v(wake_err)=1 cross=last
.meas tran wake_ns_print param='wake_ns*1e9'

* POWER-DOWN
.meas tran pd_current_na avg par('-1e9*i(VSD)') from=600n to=700n

* NBIAS NET
.meas tran t01_amp when v(nbe)=0.1 rise=1
.meas tran t01_unit when v(nbf)=0.1 rise=1
.meas tran nbias_cap_ff param='1e15*10u*(t01_amp-t01_unit)/0.1'
.meas tran nbias_settle_ns when v(nb_err)=5m fall=last
.meas tran nbias_settle_ns_print param='nbias_settle_ns*1e9'
.end
