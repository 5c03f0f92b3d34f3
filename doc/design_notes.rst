Design notes
============

One note per block. Figures are from ``make check`` of 2026-12-25 (extracted
macro where the bench holds it) unless a note names another run.

lo_buffer
---------

Each side starts with a complementary stage whose two gates are coupled
apart. C_in and C_p (150 fF each) put the same share of the LO on the NMOS
and the PMOS gate. The NMOS is self-biased through R_f (45 kohm rhigh) from
its own output, and the PMOS gate is biased through R_b (45 kohm rhigh) from
VBP, the gate of a diode-connected replica in lo_reference that carries
(VDD - Vsg) / 26 kohm. The stage PMOS is 3.2 times the replica, so each stage
draws 41 / 73 / 113 uA at ss_cold / tt / ff_hot, and the NMOS gate settles at
whatever Vgs carries that current, close to the next stage's trip point. The
inverter it replaces sat at its own trip point, with 3.5 uA at ss_cold where
Vtn + |Vtp| is close to VDD, and its gain at 2.37 GHz fell to about one
there (R26). rppd sets the replica current because it spreads 2.2:1 over the
corners, where rhigh spread 3.7:1. Each header is twice its PMOS in the stage
and in the replica, so the two header drops match. The loop's phase margin is
held by the ratio of C_in to the output node's load rather than by R_f C_in
alone (see the design review's notes).

Two tapered stages follow, with a weak cross-coupled latch between the sides
after the first, which pulls them into antiphase. Every stage has its own EN
header, and nothing fights a running LO in power-down: EN low opens each
header, a small clamp holds the stage output and, through R_f, the NMOS gate
at VSS, and the reference pulls VBP and, through R_b, both PMOS gates to VSS.
The LO then rides on gates only and reaches no junction or supply path, and
no gate oxide sees more than the LO peak.

The first stage, the first taper stage and the latch were doubled once the
block was drawn, because at ss_cold the few femtofarads of wiring on their
outputs took most of the swing and the duty cycle spread widely over
mismatch seeds. The drawn cell has both sides mirrored about one axis, with
C_p standing above C_in on the same LO plate, the reference at the right end
and DP and DN leaving straight down either side of the axis. The cell is
36.8 by 33.2 um. The extracted macro converts from -8 dBm of available LO at
ss_cold and from -15 and -16 dBm at tt and ff_hot, up to +6 dBm at every
corner (doc/lo_range.rst).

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
about 30 dB below the IF tone at the pair's gates (compress bench). C_if and
R_if (1.5 pF, 50 kohm rppd) couple the IF to an NMOS pair.

The pair is wide and source-degenerated. Each side is 115.2 um by 0.18 um in
48 fingers, near weak inversion (gm 5.2 mS at tt), with 173 ohm of rppd in
its source, so gm R_s is about 0.9 and the degeneration sets the linear
range. Degeneration of the earlier 9.6 um pair alone bought 2 dB of IIP3 but
raised the input noise by about 1.6 dB, so the pair was widened at the same
560 uA tail and the loads halved to 3.4 kohm, which moves noise out of the
bleeds. The model's IIP3 rose from -0.3 / -1.4 / +0.9 dBm to +5.8 / +2.7 /
+7.0 dBm at tt / ss_cold / ff_hot, for about 2.4 dB of gain, with the noise
estimate at 14.3 dB at tt (model bench, schematic). The two degeneration
resistors meet at a node that a tail switch joins to the tail's drain. In
power-down the switch stacks a third off device into the leakage path of
the wide pair (0.2 uA a side at ff_hot without it). It carries only the
tail current, so it leaves the differential path alone, and its 6 to 9 mV
are copied in the replica.

The pair's gates are biased from a replica, an eighth of one side with its
own eighth-width R_s and switch, on top of the tail's V_DS, so the tail
stays in saturation at ss_cold. PMOS bleeds carry about half the pair
current beside the loads. A common-mode loop senses the outputs through
100 kohm rhigh resistors, compares them with VDD less 0.385 VDD and trims part
of the bleed current through a 1.5:1 mirror of its diodes. With the smaller
loads its loop gain is about 7 dB and its phase margin well above 100
degrees at the sign-off corners.

The drawn if_amp is split by rows (layout/if_amp.tcl with if_pair, if_bleed,
if_cmfb, if_input and if_logic). The pair is one common-centroid row of
two-finger units, ABBA six times on the left and its mirror image on the
right, with the diffusion broken where A meets B and a dummy at each end.
XRDP and XRDN lie side by side about the axis just above the pair's middle,
next to the tail switch and the tail. The bleeds are interleaved in the same
way (29 fingers a side, an odd count, so the row ends on a one-finger drain
of each side). The Metal1 supply rails carry Metal2 straps along their whole
length, joined to Metal4 to TopMetal1 planes over the PMOS rows (VDD) and the
NMOS rows and tail (VSS), and both supply pins are on TopMetal1. The mirror's
reference devices stay beside the tail. A resistance extraction of the supply
nets from the GDS (``make rails``, doc/supply_drops.rst) gives the drops a
systematic output offset of a few microvolts and 0.015 dB of gain, against
-2.6 mV and 0.4 dB for the first drawing.

Input range left for the I/Q paths
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The I/Q paths now use this if_amp as it is, without the capacitive divider
that their earlier copy of the amplifier had. Their quarter-pulse ring hands
the pair about 2 dB more signal than the single mixer's ring, so their P1dB
sits about 1 dB below the single mixer's: -8.7 / -9.7 / -8.1 dBm at tt /
ss_cold / ff_hot, and -11.3 dBm at the worst of ten seeds at ss_cold,
against the single mixer's -6.9 / -8.9 / -5.5 dBm (iq_compress and compress
benches, first clean-clone CI run of commit 1380bd8). That leaves the I/Q
paths 2.7 dB above their -14 dBm row at the worst seed.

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
its own if_amp, the single mixer's drawn cell. The blocks below are on the schematic only; none is drawn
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

makring_iq
~~~~~~~~~~

The top level holds the analog half, the sequencer and the wire loads, as
makring does. Both paths share EN, FAST and BOOST, and both IF amplifiers
mirror their tails from the one IBIAS input device in gate_bias.
