Makring IF amplifier alone with the macro's supply wiring, gain and output offset

* The wiring from the cell's supply pins to the macro's straps, set by scripts/rails.py. Node 0 is
* the strap where the tail mirror's reference diode is tapped.
.param r_vdd=1e-6
.param r_vss=1e-6

Vdd vdd 0 {vdd}
Rvdd vdd vdd_pin {r_vdd}
Rvss vss_pin 0 {r_vss}

* BIAS AND STATIC ENABLES
Ibias vdd nbias dc 10u
Xdiode nbias nbias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
Xtie_en en vdd 0 sg13g2_tiehi
Xtie_fast fast vdd 0 sg13g2_tielo
Xtie_boost boost vdd 0 sg13g2_tielo

* RING SIDE
Vxp sxp 0 dc 0 ac 0.5
Vxn sxn 0 dc 0 ac 0.5 180
Rxp sxp xp 125
Rxn sxn xn 125

Xdut xp xn ifp ifn nbias en fast boost vdd_pin vss_pin if_amp

* IF LOAD
Rload ifp ifn 5k
Cload_p ifp 0 0.5p
Cload_n ifn 0 0.5p
Cwire_ifp ifp 0 30f
Cwire_ifn ifn 0 30f

* PROBES
* Bias-point voltages are multiplied by a unit AC source, as in the if_amp testbench, so that they
* become AC figures. The offset keeps its sign in the real part.
Ein in 0 xp xn 1
Eout out 0 ifp ifn 1
Vunit unit 0 dc 0 ac 1
Bcm cm 0 V=500*(v(ifp)+v(ifn))*v(unit)
Boff offset 0 V=1000*(v(ifp)-v(ifn))*v(unit)
Bvss vss_rise 0 V=1000*v(vss_pin)*v(unit)
Bvdd vdd_drop 0 V=1000*(v(vdd)-v(vdd_pin))*v(unit)

.save v(in) v(out) v(cm) v(offset) v(vss_rise) v(vdd_drop)
.ac lin 3 29meg 31meg

.meas ac in_db find vdb(in) at=30meg
.meas ac out_db find vdb(out) at=30meg
.meas ac gain_db param='out_db-in_db'
.meas ac out_cm_mv find vm(cm) at=30meg
.meas ac offset_mv find vr(offset) at=30meg
.meas ac vss_pin_mv find vr(vss_rise) at=30meg
.meas ac vdd_pin_mv find vr(vdd_drop) at=30meg
.end
