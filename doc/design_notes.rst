Design notes
============

One note per block. Figures are from the whole sign-off run of 2026-12-25
(extracted core where the bench holds it) unless a note names another run.

lo_buffer
---------

Each side starts with a self-biased inverter behind a 150 fF coupling
capacitor, so the 0 dBm sine is squared up around the inverter's own trip
point and any offset of that stage cancels. The feedback resistor and C_in
put the input pole well below the inverter's output pole, which keeps the
loop's phase margin above 60 degrees even at ss_cold, where the trip current
falls to 1.75 uA (stability bench, 84.5 degrees there). Two tapered stages
follow, with a weak cross-coupled latch between the sides after the first,
which pulls them into antiphase. Every stage has its own EN header and
footer, so nothing fights a running LO in power-down. The block draws
354 uA at tt (chain bench).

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
the gates (0.62 V fundamental at tt, model bench's ring run). R_b times the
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
IF amplifier, and passes 3.0 dB over the available source voltage at tt
(model bench's ring run, extracted core). It is drawn in common centroid
with dummies, because the LO leakage at the RF port rests on the switches'
match.

if_amp
------

The hold capacitor C_h (3 pF differential) puts a pole near 150 MHz with the
ring's 350 ohm source resistance, which takes the 4.7 GHz mixing products
30 dB below the IF tone at the pair's gates (compress bench) for 0.17 dB at
30 MHz. C_if and R_if (1.5 pF, 50 kohm rppd) couple the IF to an NMOS pair,
whose gates are biased from a replica at the tail's current density plus the
tail's V_DS, so the tail stays in saturation at ss_cold (85 mV of margin,
chain bench). PMOS bleeds carry three quarters of the pair current, so the
7 kohm rppd loads fit the headroom. A common-mode loop senses the outputs
through 100 kohm rhigh resistors, compares them with two thirds of VDD and
trims part of the bleed current. Its phase margin is at least 65.6 degrees
(stability bench). The amplifier gives 9.7 dB into its load at tt.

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
the chain run within 0.01 dB at every corner (model bench). The IF pair's
cubic term sets compression and intermodulation, and the ring is taken as
linear there. The LO feedthrough is dominated by the drawn core's own
imbalance (64.6 dB below the LO with no mismatch at tt), with the first
taper stage and the switches' channel length next.
