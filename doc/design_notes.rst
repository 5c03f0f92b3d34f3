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

I/Q mode
--------

makring_iq shares one LO driver between two rings: lo_divider, lo_level and
lo_pulse, grouped as lo_iq, drive the two rings of mixer_iq, and each ring has
its own if_amp_iq. The blocks below are on the schematic only; none is drawn
yet. Figures are from the ``signoff run signoff/makring_iq.toml`` named in
the README, schematic netlist, unless a note names another run.

lo_divider
~~~~~~~~~~

Two current-mode latches divide the 4.74 GHz LO by two. The clock pairs are
AC-coupled straight to LO2P and LO2N through 200 fF, so no CMOS stage runs at
4.74 GHz, and their gates rest about 0.35 V below VDD, where the tails keep
their V_DS at ss_cold and the clock pairs stay out of deep triode at ff_hot.
Each latch has a 190 uA tail mirrored from IBIAS and 2.4 kohm rppd loads,
which give 0.45 V a side, enough to steer the next latch fully, with an RC
that still tracks a 6 GHz clock at ss_cold. The hold pair is as strong as
the data pair, so the latch holds down to 4 GHz. EN cuts the mirror gate,
so the tails draw nothing in power-down, and it also pulls the clock gates
to VSS, so that the clock pairs stack the tails' leakage while the LO keeps
running. Latch Q follows latch I, so QP lags IP by a quarter of the output
period. The divider may start in either state; both outputs inverted
together leave the wanted sideband where it is. It divides 3.5 to 6.0 GHz at
every corner with its real load (iq_divider bench), though only up to 4.74
GHz at ff, 85 C, 1.08 V with wcs passives (doc/crossings.rst), and divides
for good 12.5
to 20 ns after EN (iq_startup bench), and with no LO its outputs move by 5 to
7 mV.

lo_level
~~~~~~~~

lo_level lifts each of the divider's four outputs to CMOS. Its first stage,
lo_split, couples the input onto the NMOS and the PMOS gate through separate
40 fF capacitors. The NMOS is self-biased through 50 kohm from its own
output, and the PMOS gate sits on a 10 uA mirror, so the stage draws about
50 uA at every corner, and its gain does not collapse at ss_cold where
Vtn + |Vtp| comes close to VDD. The second stage, lo_follow, is the same pair
with its NMOS DC-coupled to the first stage's output, so it trips exactly at
the level the first stage rests on. Weak cross-coupled latches hold each
antiphase pair together, and output inverters drive lo_pulse. In
power-down a small NMOS holds each stage's output low, so that no output
inverter is left half on. The first stage's self-bias loop has 96 to 98
degrees of phase margin and 18.3 to 18.6 dB of loop gain at the three
corners (iq_stability bench), and its bias settles within 2 % 34 to 45 ns
after EN (iq_startup bench). lo_level sets the image rejection over
mismatch: alone it gives 2.1 degrees rms of phase error at tt against under
0.4 degrees for every other group (doc/iq_budget.rst), which leaves the worst
of ten seeds below the row (see the design failures).

lo_pulse
~~~~~~~~

Each ring gate gets a quarter pulse, the NOR of two adjacent phases: P0 is
high while CQP and CIN are both low, and so on round the four phases. The
pulse ends through one NMOS and starts through two PMOS in series, which
gives some dead time, but not enough for adjacent gate pulses to cross below
VB (see the design failures). With 50 % drive an I switch and a Q switch
would always be on together and each path would lose about 3.2 dB (R25), so
the quarter pulses stay.

mixer_iq and lo_iq
~~~~~~~~~~~~~~~~~~

mixer_iq holds the two quads on the shared RF nodes, a lo_coupling for each
ring (P0 and P180 to the I ring, P90 and P270 to the Q ring) and one
gate_bias for both. Four small NMOS clamps hold the hold nodes at VSS while
FAST is high, because at ss_cold the LO path waits for IBIAS and the rings
get no pulses until late in the FAST window; without them the hold nodes
float up with the IF pair's gates and the chain takes more than 230 ns to
settle. lo_iq joins lo_divider, lo_level and lo_pulse with their wire loads.

if_amp_iq
~~~~~~~~~

The quarter-pulse ring hands the IF pair about 2 dB more signal than the
single mixer's ring (R20). if_amp_iq is the single mixer's if_amp with two
capacitor plates across the pair's gates, which divide C_if down by 3.5 dB.
The single mixer's if_amp is drawn and signed off, so its amplifier half is
copied into ip/if_amp_iq.spice as if_stage_iq rather than changed; the
common-mode loop, if_cmfb, is the same cell. A change to if_stage must be
made in both.

makring_iq
~~~~~~~~~~

The top level holds the analog half, the sequencer and the wire loads, as
makring does. Both paths share EN, FAST and BOOST, and both IF amplifiers
mirror their tails from the one IBIAS input device in gate_bias.
