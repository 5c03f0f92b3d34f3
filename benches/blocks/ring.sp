block_ring: quad with gate_bias, LO square wave on the gates, -40 dBm RF, typical

.param flo=2.37g frf=2.4g fif=30meg tlo={1/flo} tif={1/fif}
.param vrf=4.472m                       ; EMF peak per side, -40 dBm available from 2 x 50 ohm
.param ten=5.05n                        ; EN and BOOST rise, edge midpoint
.param twin=100n
.option method=gear reltol=1e-4

* GATE BIAS UNDER TEST
Vdd vdd 0 {vdd}
Ibias vdd ibias 10u
Ven enraw 0 pulse(0 {vdd} 5n 100p 100p 1u 2u)
Ren enraw en 50
Vboost boostraw 0 pulse(0 {vdd} 5n 100p 100p 62.4n 2u)
Rboost boostraw boost 50
Xbias ibias en boost vb vdd 0 gate_bias

* LO DRIVE
* The LO starts with EN, as lo_final holds its outputs low in power-down. The step of the coupling
* capacitors' mean voltage then lands on VB during wake-up, as it does on chip.
Vlop lop 0 pulse(0 {vdd} 5n 30p 30p {tlo/2-30p} {tlo})
Vlon lon 0 pulse(0 {vdd} {5n+tlo/2} 30p 30p {tlo/2-30p} {tlo})
Ccp lop gp 0.5p
Ccn lon gn 0.5p
Rbp gp vb 8k
Rbn gn vb 8k

* RF SOURCE
Vrfp rfsp 0 sin(0 {vrf} {frf})
Vrfn rfsn 0 sin(0 {-vrf} {frf})
Rsp rfsp rfp 50
Rsn rfsn rfn 50

* RING AND HOLD CAPACITOR
Xring rfp rfn xp xn gp gn 0 quad
Chold xp xn 3p
Cxp xp 0 0.1p
Cxn xn 0 0.1p

* SETTLED REFERENCE
* Same core, enabled and clocked from the start with an LO centred on zero, so its VB starts at the
* final value and serves as the target of the settling measurement.
Vddr vddr 0 {vdd}
Ibiasr vddr ibiasr 10u
Venr enr 0 {vdd}
Xbiasr ibiasr enr 0 vbr vddr 0 gate_bias
Vlopr lopr 0 pulse({-vdd/2} {vdd/2} 0 30p 30p {tlo/2-30p} {tlo})
Vlonr lonr 0 pulse({-vdd/2} {vdd/2} {tlo/2} 30p 30p {tlo/2-30p} {tlo})
Ccpr lopr gpr 0.5p
Ccnr lonr gnr 0.5p
Rbpr gpr vbr 8k
Rbnr gnr vbr 8k
Rspr rfpr 0 50
Rsnr rfnr 0 50
Xringr rfpr rfnr xpr xnr gpr gnr 0 quad
Choldr xpr xnr 3p
Cxpr xpr 0 0.1p
Cxnr xnr 0 0.1p

* POWER-DOWN COPIES
Vddi vddi 0 {vdd}
Ibiasi vddi ibiasi 10u
Xbiasi ibiasi 0 0 vbi vddi 0 gate_bias
Vddo vddo 0 {vdd}
Xbiaso ibiaso 0 0 vbo vddo 0 gate_bias

* IF DETECTION
Bcos ifcos 0 v = v(xp,xn)*cos(2*pi*fif*time)
Bsin ifsin 0 v = v(xp,xn)*sin(2*pi*fif*time)
Bdev vbdev 0 v = abs(v(vb)-v(vbr))
Bboost vbboost 0 v = v(vb)-v(vbr)

.save v(xp) v(xn) v(vb) v(vbr) v(ibias) v(ibiasi) i(vdd) i(vddi) i(vddo) v(ifcos) v(ifsin) v(vbdev) v(vbboost)
.tran 2p {twin+2*tif+0.5n} 0 4p

* POWER-DOWN
* Scaled figures are taken as params. A par() expression becomes a node of the transient, and
* with currents scaled by 1e6 and 1e9 the run stopped on "timestep too small" at two corners.
.meas tran ipd_ibias avg i(vddi) from=twin to={twin+2*tif}
.meas tran ipd_ibias_ua param='-ipd_ibias*1e6'
.meas tran vibias_pd avg v(ibiasi) from=twin to={twin+2*tif}
.meas tran ipd_leak avg i(vddo) from=twin to={twin+2*tif}
.meas tran ipd_leak_na param='-ipd_leak*1e9'

* ACTIVE
.meas tran vb_final avg v(vb) from=twin to={twin+2*tif}
.meas tran vibias_on avg v(ibias) from=twin to={twin+2*tif}
.meas tran i_bias avg i(vdd) from=twin to={twin+2*tif}
.meas tran p_bias_uw param='-i_bias*vdd*1e6'

* WAKE-UP
.meas tran vb_boost find v(vbboost) at=67n
.meas tran vb_boost_mv param='vb_boost*1e3'
.meas tran t_cross when v(vbdev)=5m fall=last
.meas tran vb_settle_ns param='(t_cross-ten)*1e9'

* CONVERSION GAIN
.meas tran if_cos integ v(ifcos) from=twin to={twin+2*tif}
.meas tran if_sin integ v(ifsin) from=twin to={twin+2*tif}
.meas tran if_peak_mv param='sqrt(if_cos^2+if_sin^2)/tif*1e3'
.meas tran ring_gain_db param='20*log10(if_peak_mv*1e-3/vrf)'

.end
