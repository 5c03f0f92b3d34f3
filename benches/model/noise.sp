Makring model block run: IF output noise with the ring held in one switch state
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.option sparse
.param gate_swing=@gate_swing@

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Rstrap_core vdd vdd_core 0.5
Rstrap_if vdd vdd_if 0.5
Ibias vdd ibias dc 10u
Xtie_en en vdd 0 sg13g2_tiehi
Xtie_low low vdd 0 sg13g2_tielo
Xbias ibias en low vb vdd_core 0 gate_bias

* RF SOURCES
* The two 50 ohm resistors are the noise reference. Vrfp is named in the analysis only
* because .noise needs an input; its input-referred vectors are not used.
Vrfp rfp_source 0 dc 0 ac 1
Vrfn rfn_source 0 dc 0
Rrfp rfp_source rfp 50
Rrfn rfn_source rfn 50
@noise_wires@

* HELD LO
* The gates keep their real path to VB through R_b and to the driver through C_c, and a DC
* source in series lifts each by the LO's swing. R_b then carries no current, so GP rests at
* VB + gate_swing and GN at VB - gate_swing at every corner, and the gate nodes see the
* same impedance at the IF as in operation. The driver outputs are AC ground, as lo_final's
* inverters hold them between edges.
Xcoupling op on gp_bias gn_bias vb low 0 lo_coupling
Vop op 0 dc 0
Von on 0 dc 0
Vgp gp gp_bias dc {gate_swing}
Vgn gn gn_bias dc {-gate_swing}

* RING AND IF AMPLIFIER
Xquad rfp rfn xp xn gp gn 0 quad
* The IF amplifier is its schematic's two halves, so that the estimate can name each device's
* noise; its extraction renumbers them.
.subckt amplifier_halves xp xn ifp ifn nbias en fast boost vdd vss
Xstage xp xn ifp ifn ctrl ngate enb nbias en fast boost vdd vss if_stage
Xcmfb ifp ifn ctrl ngate en enb vdd vss if_cmfb
.ends
Xif xp xn ifp ifn ibias en low low vdd_if 0 amplifier_halves

* LOAD
Rload ifp ifn 5k
Cloadp ifp 0 0.5p
Cloadn ifn 0 0.5p

* ANALYSES
* The band run keeps the total and the two source resistors. The run at exactly 30 MHz keeps
* every device's contribution, which needs the summary count of 1 at the end of the line.
* ngspice refuses .noise under KLU, hence the sparse solver above.
.control
set num_threads=1
noise v(ifp,ifn) vrfp dec 5 1meg 1g 1
setplot noise1
write noise_band.raw frequency onoise_spectrum onoise_rrfp onoise_rrfn
noise v(ifp,ifn) vrfp lin 1 30meg 30meg 1
setplot noise3
write noise_if.raw all
.endc
.end
