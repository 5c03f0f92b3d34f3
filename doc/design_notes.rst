Design notes
============

One note per block. Figures are from ``make check`` of 2026-12-25 (extracted
macro where the bench holds it) unless a note names another run.

lo_buffer
---------

Each side starts with a self-biased inverter behind a 150 fF coupling
capacitor, so the 0 dBm sine is squared up around the inverter's own trip
point and any offset of that stage cancels. The feedback resistor and C_in
put the input pole well below the inverter's output pole, which keeps the
loop's phase margin above 60 degrees even at ss_cold, where the trip current
falls to 3.5 uA (stability bench, 79.7 degrees there). Two tapered stages
follow, with a weak cross-coupled latch between the sides after the first,
which pulls them into antiphase. Every stage has its own EN header and
footer, so nothing fights a running LO in power-down.

The first stage, the first taper stage and the latch were doubled once the
block was drawn, because at ss_cold the few femtofarads of wiring on their
outputs took most of the swing and the duty cycle spread widely over
mismatch seeds. The drawn cell has both sides mirrored about one axis, with
DP and DN leaving straight down 5 um either side of it, and EN and ENB on
Metal4 over the rows, away from the LO tracks. It gives 48.1 % duty at ss_cold
and 44 % to 53 % over ten seeds there (lo_buffer bench, extracted cell).

lo_final
--------

The final inverters drive C_c in series with the ring gates and must swing
them rail to rail within half an LO period at ss_cold. A shared header cuts
their supply in power-down and clamps hold the outputs low, so a floating
input draws no current.

lo_coupling
-----------

A 270 fF MIM capacitor couples each final output onto its gate node, which
R_b (10.9 kohm rppd) returns to VB. About 0.85 of the output swing reaches
the gates (0.64 V fundamental at tt, model bench's ring run). R_b times the
gate node's capacitance is 3.9 ns at tt, so the node recovers quickly after
FAST, whose switches short R_b during the wake-up window.

gate_bias
---------

IBIAS enters a diode that stays connected in power-down, so the pin sits at
one Vgs and the IF amplifier's tail can mirror it. A PMOS mirror cut by EN
feeds 20 uA into an exact replica of one quad switch, whose gate voltage is
VB. VB then tracks the switches' threshold over process and temperature
(0.445 V at tt, 0.533 V at ss_cold and 0.359 V at ff_hot). A boost leg keyed
by BOOST adds 40 uA into VB during the wake-up window, with two more
replicas at the same density, so VB heads for its final value without an
overshoot.

quad
----

Four 10 um by 0.13 um switches form the ring, sized by the gate load that
lo_final can drive at 2.37 GHz. rppd resistors of about 5 kohm hold the RF
nodes at VSS. The ring works in voltage mode into the hold capacitor of the
IF amplifier, and passes 2.8 dB over the available source voltage at tt
(model bench's ring run, extracted core). It is drawn in common centroid
with dummies, because the LO leakage at the RF port rests on the switches'
match.

if_amp
------

The hold capacitor C_h (3 pF differential) puts a pole near 160 MHz with the
ring's 330 ohm source resistance, which takes the 4.7 GHz mixing products
30 dB below the IF tone at the pair's gates (compress bench) for 0.17 dB at
30 MHz. C_if and R_if (1.5 pF, 50 kohm rppd) couple the IF to an NMOS pair,
whose gates are biased from a replica at the tail's current density plus the
tail's V_DS, so the tail stays in saturation at ss_cold (86 mV of margin,
compress bench). PMOS bleeds carry three quarters of the pair current, so the
7 kohm rppd loads fit the headroom. A common-mode loop senses the outputs
through 100 kohm rhigh resistors, compares them with two thirds of VDD and
trims part of the bleed current through a 2:1 mirror of its diodes. Its
phase margin is at least 73.4 degrees at the sign-off corners and 69.1 degrees
at the worst crossing (stability bench). The amplifier gives 9.7 dB into its
load at tt (ifamp bench, extracted if_amp).

The drawn if_amp has the two C_h plates at the top and the two C_if plates
below them, mirrored about the axis, with the resistors in series segments
under the C_if plates. XP and XN come down between the plates and each meets
its own C_h top plate and the other plate's bottom plate at the same height,
so both see the same plate parasitics (43.9 fF each after extraction). The
input pair is a common-centroid row ABBAABBA with a dummy at each end, and the
bleeds of the two sides are one mirrored row.

makring_analog
--------------

The macro places lo_buffer above mixer_core and if_amp below it, all on the
core's axis, so DP and DN drop straight into the core and XP and XN reach the
amplifier through one mirrored jog each. The RF pins leave on Metal5 to the
left and right edges through the channel between the core and the amplifier.
The supply straps and the four control columns (FAST, BOOST, EN and IBIAS)
stand to the right of the blocks, away from the LO lines at the top. Each
block's Metal1 rails join the straps there. The macro is 120.3 um by 182.3 um,
and its LEF is written by Magic from the same layout.

makring_seq
-----------

PD resets every flop asynchronously. The release passes a two-flop
synchroniser, FAST falls on the third CLK edge and READY rises on the sixth,
after which the clock gate closes. FAST is decoded from the counter, which
leaves the reset state by one bit, so it cannot glitch. The flop count is
small enough that the stock flow closes timing with over 23 ns of setup
slack, and the hold slack (0.147 ns at the fast corner) is the figure to
watch.

Model
-----

The model's gain is built from the ring's factor into C_h, the ring's
source impedance, the IF amplifier's input admittance beside C_h and its gain
into the load, all from block runs at the same corner, and it agrees with
the chain run within 0.03 dB at every corner (model bench). The IF pair's
cubic term sets compression and intermodulation, and the ring is taken as
linear there. The LO feedthrough is dominated by the drawn core's own
imbalance (65.8 dB below the LO with no mismatch at tt), with the first
taper stage and the switches' channel length next. The block runs take the
top level's wire loads from ip/makring.spice and the routes between the
drawn blocks from the macro's extraction.
