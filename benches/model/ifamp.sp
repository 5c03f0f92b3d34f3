Makring model block run: IF amplifier gain, input admittance and compression into its load
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.option method=gear reltol=1e-4
.param fif=30meg

* SUPPLY AND BIAS
* The gate-bias block holds the IBIAS diode that the amplifier's tail mirror copies, as in the chain.
Vdd vdd 0 {vdd}
Xtie_en en vdd 0 sg13g2_tiehi
Xtie_low low vdd 0 sg13g2_tielo

.subckt if_copy xp xn ifp ifn en low vdd
Ibias vdd ibias dc 10u
Xbias ibias en low vb vdd 0 gate_bias
Xif xp xn ifp ifn ibias en low low vdd 0 if_amp
@amplifier_wires@
Rload ifp ifn 5k
Cloadp ifp 0 0.5p
Cloadn ifn 0 0.5p
.ends

* SMALL SIGNAL
Vxp xp 0 dc 0 ac 0.5
Vxn xn 0 dc 0 ac 0.5 180
Xsmall xp xn ifp ifn en low vdd if_copy

* HOLD CAPACITOR ALONE
* Its admittance is taken off the amplifier's, which leaves what the amplifier adds to the ring's load.
Vhp hp 0 dc 0 ac 0.5
Vhn hn 0 dc 0 ac 0.5 180
@hold_alone@

* COMPRESSION
* Peak differential input at the ring side (XP-XN), stepped every two IF periods:
* 5, 20, 40, 60, 80, 100, 120, 140, 160, 180, 200 and 240 mV.
Vstep step 0 pwl(0 5m 66.66n 5m 66.67n 20m 133.33n 20m 133.34n 40m 200n 40m 200.01n 60m
+ 266.66n 60m 266.67n 80m 333.33n 80m 333.34n 100m 400n 100m 400.01n 120m 466.66n 120m
+ 466.67n 140m 533.33n 140m 533.34n 160m 600n 160m 600.01n 180m 666.66n 180m 666.67n 200m
+ 733.33n 200m 733.34n 240m 800n 240m)
Bcp cp 0 v = 0.5 * v(step) * sin(2 * pi * fif * time)
Bcn cn 0 v = -0.5 * v(step) * sin(2 * pi * fif * time)
Xcompress cp cn cifp cifn en low vdd if_copy

.control
set num_threads=1
save v(ifp) v(ifn) v(xp) v(xn) v(hp) v(hn) i(vxp) i(vhp)
ac lin 1 30meg 30meg
let if_gain = (v(ifp) - v(ifn)) / (v(xp) - v(xn))
let input_admittance = -i(vxp) / (v(xp) - v(xn))
let hold_admittance = -i(vhp) / (v(hp) - v(hn))
write ifamp_ac.raw if_gain input_admittance hold_admittance
save v(cp) v(cn) v(cifp) v(cifn) v(step)
tran 50p 800n 0 100p
let x_diff = v(cp) - v(cn)
let if_diff = v(cifp) - v(cifn)
let input_amplitude = v(step)
write ifamp_tran.raw x_diff if_diff input_amplitude
.endc
.end
