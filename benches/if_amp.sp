Makring IF amplifier alone, gain from the ring's side into the IF load

Vdd vdd 0 {vdd}

* BIAS AND STATIC ENABLES
* 10 uA into the same input diode as gate_bias's, which the tail mirror copies.
Ibias vdd nbias dc 10u
Xdiode nbias nbias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
Xtie_en en vdd 0 sg13g2_tiehi
Xtie_fast fast vdd 0 sg13g2_tielo
Xtie_boost boost vdd 0 sg13g2_tielo

* RING SIDE
* The ring holds XP and XN at VSS through 125 ohm per side.
Vxp sxp 0 dc 0 ac 0.5
Vxn sxn 0 dc 0 ac 0.5 180
Rxp sxp xp 125
Rxn sxn xn 125

Xdut xp xn ifp ifn nbias en fast boost vdd 0 if_amp

* IF LOAD
* 5 kohm differential, 0.5 pF per side and the 30 fF route estimate of the top level.
Rload ifp ifn 5k
Cload_p ifp 0 0.5p
Cload_n ifn 0 0.5p
Cwire_ifp ifp 0 30f
Cwire_ifn ifn 0 30f

* PROBES
* The output common mode is multiplied by a unit AC source, so the bias point of
* the AC run becomes an AC figure. The deck has no .op line, because with one
* ngspice-45 prints no AC measures in batch mode, and the sweep has three points,
* because a measure on a one-point sweep fails.
Ein in 0 xp xn 1
Eout out 0 ifp ifn 1
Vunit unit 0 dc 0 ac 1
Bcm cm 0 V=500*(v(ifp)+v(ifn))*v(unit)

.save v(in) v(out) v(cm)
.ac lin 3 29meg 31meg

.meas ac in_db find vdb(in) at=30meg
.meas ac out_db find vdb(out) at=30meg
.meas ac gain_db param='out_db-in_db'
.meas ac out_cm_mv find vm(cm) at=30meg
.end
