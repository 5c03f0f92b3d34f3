Design failures
===============

Each entry is a failure met while the first-cut circuits and testbenches were
built, with its cause and the fix that went in.

Gate bias: step on VB when BOOST fell
-------------------------------------

The first boost leg (80 uA, PMOS switch on the source side) left a +14 mV step
on VB when BOOST fell, so VB took 69 ns to settle. The switch's source node
stored charge and the boost current ran on after the replica was cut. We
halved the boost current, moved the PMOS switch to the drain side and cut the
boost replica's source straight from BOOST. The step fell to -3.7 mV and the
settling to 25 ns at tt (block testbench of gate_bias and quad).

IF amplifier: gain too low with minimum-length pair and plain loads
-------------------------------------------------------------------

The first if_amp gave 7.7 dB from the source EMF to the output. The pair's
output resistance at l=0.13 um and the 3.5 kohm loads that the headroom
allowed were too low. The pair went to l=0.18 um and the rppd loads to
7 kohm, with PMOS current sources carrying three quarters of the pair current
so the drop across the loads stays at 0.4 V. The block gives 9.7 dB at tt.

IF amplifier: charge dumped on the common-mode node
---------------------------------------------------

With the BOOST switch on the source side of the pre-charge PMOS, the node's
charge was dumped into CM when BOOST fell. The switch was moved to the drain
side. A plain pull-down on the PMOS bias during BOOST overshot CM to 1.05 V
and was replaced by a boosted copy of the reference leg at the same current
density.

IF amplifier: power-down leakage through a floating common-mode node
--------------------------------------------------------------------

With CM left floating in power-down, 357 nA flowed at ff_hot through the
loads, the pair and the tail. An NMOS now pulls CM to VSS while EN is low,
which brought the block to 128 nA.

Sequencer netlist: kit cells not found
--------------------------------------

The first chain run stopped with "unknown subckt" on the sequencer's cells.
A netlist given to sign-off as a cell view is included exactly as written, so
the kit's cell library did not come with it. The netlist writer now puts an
``.include`` of the kit's standard-cell SPICE library at the top of the
generated netlist.

Chain testbench: run time
-------------------------

The first tt chain run took 9 minutes for 300 ns with Gear integration,
reltol=1e-4 and a 10 ps maximum step. About two thirds of the time per step
is spent in the sequencer's cells. The testbenches now use the default
trapezoidal integration and a 20 ps maximum step (about 20 points per RF
period), which brought the tt chain run to about 4 minutes.

Measurement: tone window of one period of the tone
--------------------------------------------------

The first tone extraction took its window as a count of the tone's own
periods, so the 4.7 GHz product and the LO leakage were read over a single
period of their own tone (0.2 ns and 0.4 ns), where the IF tone and DC leak
in. A synthetic test with a strong IF tone read a -40 dBc product as
-51 dBc. The window is now a duration that must hold whole periods of the
tone (one IF period holds 80 RF and 79 LO cycles), and a window that does
not is refused.

Measurement: IF frequency window too short
------------------------------------------

The chain's IF frequency fit first used the same three IF periods as the
coherent gain window. A 29.98 MHz tone then holds slightly fewer than three
periods, which the fit refuses. The fit now has its own window of four IF
periods, which also keeps it independent of the coherent window.

Measurement: settling offset read as gain
-----------------------------------------

The wake-up gain at ss_cold and ff_hot wobbled by about 0.5 dB with a period
of one IF period for 100 ns after settling. When FAST opens, the IF voltage
present on XP/XN at that instant is left across C_if as a differential
offset of about 11 mV at the output, which decays with R_if*C_if (about
90 ns). A single-period tone projection is not orthogonal to a decaying
offset, so the offset beat against the tone as the window slid. The sliding
window now fits the tone together with an offset and a linear drift. The
wake-up times moved by up to 8 ns, later, not earlier.

Sign-off configuration: sequencer netlist without a schematic
-------------------------------------------------------------

The first whole sign-off run stopped the rows that use the sequencer with
"makring_seq has no schematic", because a library-wide schematic pattern
pointed at a file that does not exist and, once removed, the cell had only a
netlist. Each analog cell now names its own schematic, and makring_seq names
the synthesised netlist as both its schematic and its netlist.

IF amplifier: output common mode set by two mirrored currents
-------------------------------------------------------------

With fixed PMOS bleeds beside the loads, the output common mode was the
difference of the bleed and tail currents, and only a quarter of each side's
current flowed in its load. The bleed reference leg was one 1 um² unit with
PBIAS as its V_DS, so at 1.08 V the bleeds lost 9 % while the tail lost 1 %,
and its mismatch moved the load drop by tens of mV. The compress bench gave
P1dB -13.2 dBm at ff, 85 C, 1.08 V, wcs, and -10.6 to -13.0 dBm over ten seeds
at ss_cold (R15, R16). Most of the bleed is now trimmed by common-mode
feedback (``if_cmfb``). The same cases give -11.6 dBm and -10.6 to -11.2 dBm.

IF common-mode loop: phase margin of the first cut
--------------------------------------------------

The first loop had its sense resistors (100 kohm each) drive the error
amplifier's gates directly. That node put a pole near 100 MHz, close to the
loop's crossover, and the margin was 52 to 65 degrees over the corners (loop
broken at the bleed gates, Tian's method). A 50 fF capacitor across each sense
resistor removed the pole, and the margin rose to 84 to 87 degrees. Raising
the trimmed share of the bleed to 160 uA per side then bought 3 dB of loop gain
for 66 to 70 degrees in the final circuit.

IF common-mode loop: reference drop against supply
--------------------------------------------------

A reference of a tail-current copy in an rppd put VREF a fixed 0.40 V below
VDD. That left the pair near triode at 1.08 V (P1dB -12.05 dBm at ff, 85 C,
1.08 V, wcs), while 0.36 V cost 0.5 to 0.8 dB of P1dB at 1.2 V and 1.32 V,
where the bleeds need the headroom. VREF is now a third of VDD below VDD from
an rppd divider, which gives -11.6 dBm at the low-supply case and -9.1 dBm at
ff_hot (compress bench, schematic).

IF common-mode loop: leakage in power-down
------------------------------------------

With the loop's inputs near VDD in power-down, its off tail device leaked
0.2 uA at ff_hot through the input pair, which raised the power-down current
from 0.88 uA to 1.11 uA. VREF now falls to VSS in power-down and a header cuts
the amplifier's diodes, so the path holds two off devices. The powerdown bench
gives 0.94 uA at ff_hot.

IF amplifier: sections lost while the netlist was split
-------------------------------------------------------

When if_amp was split into if_stage and if_cmfb by a script, the common-mode
replica and the pre-charge were dropped with the old bleed section. The pair's
gates then sat at 0.49 V, and the compress bench at ss_cold gave -4.6 dB of
gain. The sections were restored and the netlist compared with the previous
version line by line.

Start-up testbench: FAST and BOOST held low
-------------------------------------------

The first start-up run of the common-mode loop held FAST and BOOST low, as the
bench did for the LO stage. The IF output then stayed near VDD for 150 ns,
because the pair's gates charge through R_if without the pre-charge. That is
not the loop's own start-up, so the bench now drives FAST and BOOST for the
shortest window that the sequencer gives (62.5 ns). The output common mode is
then within 10 mV of final 67 to 69 ns after EN.

Measurement: a drifting signal read as settled
----------------------------------------------

The start-up measurement took the final value from the end of the run, so a
slow exponential still moving at the end was reported as settled. A synthetic
test with a 200 ns time constant showed it. The measurement now fails when the
last two windows of 20 LO periods differ by more than a quarter of the band.

Layout: Metal3 pad of the FAST via stack below the minimum area
----------------------------------------------------------------

The first DRC run of the drawn core found one error, M3.d at (18.8, 12.0): the
FAST route rises from Metal2 to Metal4 through a 0.3 by 0.3 um Metal3 pad,
0.09 um², where the kit asks for 0.144 um². The pad was made 0.3 by 0.5 um
(0.15 um²), which keeps 0.55 um from the GN route beside it. The next
``signoff run signoff/mixer_core.toml`` had no DRC error and an LVS match.

Block testbenches: the core's groups unknown to sign-off
--------------------------------------------------------

Once mixer_core was one cell with its groups inside, the LO and ring block
benches, which instantiate lo_final, lo_coupling, quad and gate_bias on
their own, stopped with "unknown subckt" in the first crossing run, because
the sign-off configuration lists only mixer_core. The crossing configuration
that ``scripts/crossings.py`` writes now lists the four groups as cells of
their own; the sign-off configuration is unchanged.

Block testbenches: IF amplifier probes on the old node names
------------------------------------------------------------

The IF block bench still probed the pair's gates and tail as ``xr.gp`` and
``xc.gn`` after if_amp became a wrapper of if_stage and if_cmfb. ngspice made
new floating nodes of those names and the operating point failed with a
singular matrix at every crossing corner. The probes now name
``xr.xstage.*`` and ``xc.xstage.*``.

Block testbenches: ring bench stalled at a crossing
---------------------------------------------------

The ring block bench stopped at ss, -40 C, 1.32 V, bcs with "timestep too
small" 120 ns into the run, on a node named ``pa_00``. A 2 ps largest step let
that corner finish, and the next crossing run then stopped the same way at
ss_cold. The ``pa_`` nodes are the B-sources that ngspice builds for par()
expressions in measures, which here scaled supply currents by up to 1e9 and
so took part in the time-step control. The bench now measures the plain
currents and voltages and scales them as params. With its original 4 ps step
it then ran at both corners that had stopped.

Results table: ngspice statistics read as figures
-------------------------------------------------

The crossing report listed a figure "Stack" of 0, read from ngspice's
"Stack = 0 bytes." statistics line. The figure reader now takes only
lower-case names, as ngspice prints its measures.

Model: LO feedthrough 12 dB short of the seeds
----------------------------------------------

The first feedthrough model took only random mismatch, with sensitivities
from the schematic groups: both switches of one gate node shifted together,
C_c, the final inverter's trip point, and the self-biased first stage's trip
point acting on the LO sine. It gave a median of 76.7 dB below the LO at tt,
where the ten-seed leakage run has a median of 63.2 dB. Three causes were
found. The extracted core leaks 64.6 dB below the LO with no mismatch at all
(leakage bench with mismatch off, tt), so the drawn core's own imbalance is
the largest single term. The first stage sits at its own trip point through
its feedback resistor, so its offset cancels, and it is the first taper
inverter's trip point, crossed by the first stage's slow output, that moves
the edge. The kit also draws a channel length for every device (2 nm sigma),
which moves a switch's gate charge more than its threshold does. The model
now takes the systematic phasor from the ring run of the extracted core, and
the switches' threshold and length terms from copies of the quad in which
one switch is perturbed. It gives a median of 64.4 dB and an expected worst
of ten of 60.9 dB, against 63.2 dB and 54.6 dB in the seed run. Diagnostic
mismatch runs of the schematic groups (outside CI, deck not kept, tt, eight
draws each) put the random part at 66.9 dB median with lo_buffer in the path
and 72.0 dB with ideal drive at lo_final, so the lo_buffer devices that the
model leaves out (the cross-coupled pair and the second taper stage) carry
part of the remaining difference.

Model: wake-up time set by a node that hardly moves
---------------------------------------------------

The first wake-up model used the slowest bias node's time constant after
FAST falls. That was the common-mode loop's control node (54 ns), which moves
by under 1 mV at that moment, and the model gave 207 ns against 125 ns from
the wakeup bench at tt. The model now weights each node's time constant by
its step when FAST falls (7.0 ns at tt) and gives 128.0 ns.

Model: IIP3 below the stretch target
------------------------------------

The model's IIP3 is -0.48 dBm at tt, -1.44 dBm at ss_cold and +0.71 dBm at
ff_hot, against the stretch target of 0 dBm. A two-tone run of the whole
chain at tt (extracted core, -25 dBm per tone) gave -0.33 dBm, so the
polynomial holds. The IF pair sets it. Its cubic term puts IIP3 about 9.6 dB
above P1dB, and P1dB is -10.1 dBm at tt and -11.1 dBm at ss_cold, so the
target needs about 1.5 dB more linear range at the pair at ss_cold. More
tail current or source degeneration would give it at the cost of power or
gain. The binding P1dB row has 2.4 dB of margin at worst, so the stretch row
stayed printed and unmet until the IF pair was widened and degenerated (see
"IF amplifier: linear range" below), which met it at every corner.

Model bench: IF amplifier deck without its input vectors
--------------------------------------------------------

The first IF amplifier deck saved only the outputs before the AC analysis,
so the gain and admittance expressions had no input vectors and ngspice
failed them. The run was voided by the bench as it should be, and the deck
now saves the input nodes too.

IF common-mode loop: margin at ff, -40 C, 1.32 V, wcs
----------------------------------------------------

A crossing that had not been run (fast transistors, cold, high supply, wcs
passives) gave the common-mode loop 60.5 degrees of phase margin, and 57.4 to
66.4 degrees over ten seeds, below its 60 degree row on one seed. The loop
gain there is the highest of any corner (16.7 dB), and the pole at CTRL, set by
the error amplifier's 40 uA diodes against the gates of bleeds four times
their size, sat close to the 158 MHz crossover. More sense bypass made it
worse (59.0 degrees with 100 fF), because it raises the loop gain near the
crossover. The error amplifier now runs at twice the current with twice the
devices, so the bleeds mirror CTRL 2:1. The loop gain and crossover did not
move and the margin there rose to 69.1 degrees, 66.6 to 73.5 over the seeds
(stability bench, schematic). The power cost is 80 uA.

Layout: drawn LO buffer lost its duty cycle at ss_cold
------------------------------------------------------

The first drawn lo_buffer passed its skew row, but at ss_cold the extracted
cell swung DP from 0.17 V to 0.83 V only, with 44.7 % duty. A ten-seed run
there spread DP's duty from 17 % to 75 %, against 35 % to 55 % for the
schematic. The self-biased stage and the first taper stage run at their speed
limit at ss_cold, so 2.7 fF and 3.4 fF of wiring on S1 and T1 took most of
their swing, and the trip offsets then moved the edges. An earlier draft of
the layout with 4.9 fF on those nets stalled outright. The first stage, the
first taper stage and the latch now have twice their fingers. The redrawn
cell gives 48.1 % duty at ss_cold and 44 % to 53 % over ten seeds, with 3.5 fF
and 4.9 fF of wiring on S1 and T1 (lo_buffer bench, extracted cell).

Extracted macro: four times slower than its schematic
-----------------------------------------------------

The start-up bench took 75 s on the extracted macro against 16 s on the
schematic at tt. Magic writes every finger as a device of its own, so the
IF amplifier's 61 tail fingers and 90 bleed fingers became 353 transistors
where the schematic has 44. ``layout/merge_fingers.py`` writes each group
of parallel fingers back as one device with ng set, after ``signoff extract``,
and the models' configuration simulates those netlists (22 s for the same
bench). The model's IF amplifier run gave the same 30 MHz output within
0.05 dB and 0.1 degree. A merged device takes one draw of the kit's length
mismatch, as a schematic device does, so the mismatch runs are slightly more
pessimistic than with the fingers drawn apart.

Testbenches: probes of nets inside the extracted blocks
-------------------------------------------------------

Once if_amp and the macro were extracted, sign-off rewrote the probes of a
deck only where the extracted cell is instantiated at the deck's top level,
where ``v(xtop.xif.xstage.gp)`` becomes ``v(xtop.xif_xstage_gp)``. The
model's own decks are not rewritten, and their wake run stopped with
"RHS v(xtop.xcore.vb) invalid". The model bench now names those nets as the
netlist it is given holds them. The tail's saturation margin, read from the
tail device's operating point, was lost because extraction renumbers the
devices, and it now comes from a copy of the tail in the compress bench. The
noise estimate names each device's contribution, so its run holds the IF
amplifier's schematic halves.

Layout: macro routes drawn at a stale box
-----------------------------------------

The first macro script read each block's port positions with ``findlabel``
right after loading the block, which left the box where it was, so every
route was drawn at the last pin and shorted RFP to RFN and IBIAS to the
enables. A selection in the loaded cell before ``findlabel`` fixed it. The
next run hit M2.b and M3.b at the 0.4 um via pads of the core's control pins,
0.2 um apart, and the control lines touched the VSS strap, whose edge met the
end of their Metal3 stubs. The pads are now 0.3 um inside 0.3 um lines and
the stubs turn down 0.3 um short of the strap. The macro then had no DRC
error and an LVS match.

Layout: IF amplifier's first runs
---------------------------------

The first if_amp layout failed M1.d, M1.b and LVS (12 rppd against 8),
because the reference divider's jumpers were listed from the axis outwards
and collapsed. Via pads wider than their gate bars made M1.b notches, short
single-stripe connections left Metal2 pads under the minimum area (M2.d),
and three stack pads stood too close to a track (M2.b). Resistor segments
0.8 um apart failed EXTB.b and are now 0.85 um apart. ngspice printed no AC
measures in batch mode with an ``.op`` line in the deck, and a measure on a
one-point sweep failed, so the amplifier's bench sweeps three points and has
no ``.op``.

make check: sign-off runs skipped
---------------------------------

The first ``make check`` that ran the configurations side by side printed
"Nothing to be done" for each of them and exited 0, because make does not
search pattern rules for phony targets. The runs are now a static pattern
rule, and each prints its time and exit status. The next run failed the flow
bench, whose OpenROAD flow inherited the outer make's job server and ran its
steps out of order. The flow bench now drops the outer make's flags.

I/Q mode: divider stays balanced in simulation
----------------------------------------------

The first divider runs gave no output at all: both latches sat at their
balanced point, since ngspice's transient has no device noise and the two
halves are exactly alike. Every I/Q testbench now drives a seeded random
current of 0.25 uA rms (``trrandom``) between IP and IN, about the thermal
noise of the 2.4 kohm loads over 5 GHz. With it the divider starts at every
corner and divides for good 12.5 to 20 ns after EN (iq_startup bench), once
its tails and clock bias have come up from power-down.

I/Q mode: lo_level's first stage at ss_cold
-------------------------------------------

lo_buffer's self-biased inverter, which R24 had already found too slow to
toggle on the divider's 65 mV to 125 mV a side, was not reused. The first
lo_level stage couples the divider output onto the NMOS and the PMOS gate
through separate capacitors. The NMOS is self-biased from the output and the
PMOS set by a 10 uA mirror, so the stage current no longer depends on
VDD - Vtn - |Vtp|. The second stage is DC-coupled to the first and trips at
its resting level.

I/Q mode: stability testbench with one PMOS reference
-----------------------------------------------------

The first loop-gain bench of lo_level's stage gave a loop gain that moved
with the injection, because the voltage-injection and current-injection
copies shared one PMOS bias node, which coupled them. Each copy now has its
own reference, as lo_level gives each stage the same bias, and the bench
reads 96.1 degrees at tt (iq_stability bench, schematic).

I/Q mode: dead time between the quarter pulses
----------------------------------------------

The pulse-overlap row asks adjacent gate pulses to cross below VB. Each gate
rests at VB and swings from about VB - A/4 to VB + 3A/4 around it, so the
falling pulse must lose three quarters of its swing before the rising one
gains a quarter. That takes a dead time of about one whole edge, and at
ss_cold an edge of the final stage is about half of the 105 ps slot. Every
variant that bought the dead time made the pulses lower, and the conversion
gain and P1dB at ss_cold fell with them. The variants, each run through the
lo bench and the compress bench at tt / ss_cold / ff_hot (schematic) in a
copy of the project:

- As built (NOR of 7 um NMOS and two 10 um series PMOS, phase inverters with
  a 4 um PMOS and a 3 um NMOS), before the hold clamps and power-down
  switches of the entries below: crossing margin -190 / -219 / -129 mV, gain
  10.3 / 9.8 / 9.9 dB, P1dB -8.7 / -9.2 / -8.2 dBm. The whole run of the
  final design gives -185 / -223 / -123 mV.
- Series PMOS at 20 um: the pulses overlap so far that no handover can be
  found at tt and ss_cold, and -455 mV at ff_hot.
- Series PMOS at 5 um: -10 / -46 / +2 mV.
- Series PMOS at 5 um with 10 um NMOS: +10 / -43 / +28 mV.
- Phase inverters' PMOS at 6 um, so that each phase is high for more than
  half the period: -1.5 / -18 / +15 mV, gain 9.9 / 7.3 / 9.5 dB, P1dB
  -10.0 / -13.8 / -8.6 dBm.
- Series PMOS at 5 um and phase PMOS at 5 um: +21 / -4.2 / +31 mV, gain
  7.9 / 4.7 / 8.5 dB, P1dB -12.7 / -20.8 / -10.2 dBm.
- Series PMOS at 5 um and phase PMOS at 6 um: +31 / +9.2 / +44 mV, the row
  met at every corner, but gain 6.9 / 2.1 / 7.9 dB and P1dB -13.3 / -24.5 /
  -11.0 dBm.
- Pulses timed from rising phase edges alone, each starting one inverter
  delay after the phase that ended the pulse before it, so that the phases'
  duty cycle drops out: with a small NOR and a two-inverter gate driver the
  gate pulses reach 0.58 V at tt and never pass VB at ss_cold; on the full
  NOR they reach 0.73 V at tt and 0.55 V at ss_cold. Both meet the row only
  at ff_hot (-5.6 and +62 mV).

Two earlier variants (a NAND of the inverted phases followed by an inverter,
and a self-timed NAND3 with feedback from the next pulse) were tried in a
session whose run folders were lost with its machine, and their figures are
not given here.

The design keeps the first variant, and the pulse-overlap row stays on the
pending list with its best figure. Without mismatch the overlap is alike for
the I and the Q ring and costs little image rejection (71.0 dB at tt from the
chain bench), but it makes the quadrature sensitive to mismatch where the
overlap is largest, at ss_cold (next entry).

I/Q mode: image rejection over mismatch
---------------------------------------

The ten-seed image rejection at tt sits at or below the row's 30 dB. A
breakdown with the kit's mismatch on one group of blocks at a time
(doc/iq_budget.rst) puts almost all of the phase error in lo_level, 2.1
degrees rms against 0.25 and 0.36 degrees for the divider and the pulse
stage and under 0.1 degrees for the rest; all devices together give 1.9
degrees, since each group draws its own values from the same seeds. Within
lo_level, runs with mismatch on one part of it at a time (compress bench,
tt, ten seeds, schematic, on the netlist before the power-down switches)
gave 0.95 degrees rms for the four first stages, 0.73 degrees for the four
second stages, 0.89 degrees for the output inverters and 0.15 degrees for
the antiphase latches. Each stage's offset meets a slow edge, 50
uA into about 20 fF, so a few millivolts become a few picoseconds. Three
changes were tried, each in a copy of the project:

- The second stage AC-coupled and self-biased like the first, so that its
  offset cancels: 1.81 degrees rms with mismatch in lo_level alone (1.61
  before), and pulses reaching only 0.59 V at ss_cold.
- A small inverter ahead of each output inverter, so that the second stage
  drives less: 1.81 degrees rms.
- Both stages at 0.26 um channel length for matching at the same current:
  the pulses no longer fired in order at ss_cold and ff_hot, and the gain at
  ss_cold fell to 5.8 dB.

A faster edge needs more current in the 50 uA stages, and the I/Q mode is at
4.70 mW of its 4.8 mW at tt, so the row stays unmet. The worst of ten seeds
also moves with the netlist, because the kit draws each device's mismatch in
netlist order and a device added anywhere gives the same seed other draws:
30.6 dB before the power-down switches of the next entry went in, 26.9 dB
after (compress bench, tt, schematic). A differential first stage, whose
offset meets the divider's full differential slope, is the step we would
take next.

The same mismatch hurts more at ss_cold, where the quarter pulses overlap
most: over the ten P1dB seeds there the phase of Q against I spans 78 to 108
degrees (stretch row ``iq_image_rejection_ss_cold``). No row asks for it.

I/Q mode: power-down current at ff_hot
--------------------------------------

The first whole run gave 4.28 uA at ff_hot against at most 2 uA. Separate
supplies per block in a testbench copy put 2.07 uA in lo_level and 0.93 uA in
the divider. In power-down both devices of each second stage in lo_level were
off, so its output floated to where it left the output inverter half on; a
small pull-down now holds it low. The divider's clock gates stayed at VDD,
so the clock pairs passed the tails' leakage, and the running LO pushed more
through them. Their bias resistor now has a PMOS switch at its top and an
NMOS pulls the clock gates to VSS in power-down. Footer switches in series
with the tails were tried first and cost the divider its 6 GHz at ss_cold and
ff_hot, even at 40 um. The powerdown bench now gives 1.87 uA at ff_hot.

I/Q mode: hold nodes floating up during FAST at ss_cold
-------------------------------------------------------

The first ss_cold chain run never settled: the gain of both paths was still
rising at the end of the 230 ns run (9.8 dB and climbing). The divider and
lo_level take their bias from IBIAS, which now charges the gates of two tail
mirrors and the divider's, so the rings got no pulses until about 75 ns after
release. Meanwhile the FAST switches pulled the IF pair's gates up to the
common-mode level and the floating hold nodes followed them through C_if to
0.85 V. When the pulses started, the hold nodes fell to the RF nodes' DC and
left the gates 0.25 V below the common-mode level as FAST fell, to recover
through R_if and C_if with a 75 ns time constant. Four small NMOS clamps in
mixer_iq now hold the hold nodes at VSS while FAST is high, and the chain
settles in 125 ns at ss_cold (chain bench, schematic).

I/Q mode: wider input range of the IF amplifier
-----------------------------------------------

With the single mixer's if_amp in both paths, the compress bench gave P1dB of
-9.9 / -12.1 dBm (I / Q) at tt and -12.1 / -10.7 dBm at ss_cold (schematic),
within 2 dB of the row. if_amp_iq divides C_if down by 3.5 dB with two
capacitor plates across the pair's gates, and the same bench now gives -8.8
dBm at tt and -8.9 dBm at ss_cold for about 3 dB less gain (whole run of
the final design).

I/Q mode: measurement
---------------------

- The startup post timed the divider in 2 ns windows and stopped with an
  error where a window held only the divider's first edges, instead of
  counting it as not yet dividing. A test written by reading the function
  found it; windows too short to time now count as not dividing, and a
  window divides only when its output swings in each quarter of it.
- The lo post printed its reason for leaving out the crossing figures as an
  error line, which the sign-off command takes as a failed run, so the LO
  leakage and phase of that run were lost too. The reason is now a note.
- The chain's final gain from one-IF-period fits wobbled by about 0.05 dB
  over two IF periods at ss_cold and failed the steadiness check although the
  gain had settled. The final gain now comes from fits over two IF periods.
- The quadrature fit follows a slow linear and quadratic drift but not an
  exponential settling whose time constant is shorter than the window. A
  test with a 30 ns settling over two IF periods reads 1.2 dB of imbalance
  and 10 degrees of phase error, and stays in as an expected failure. The
  benches measure once the outputs have settled.

Model fault: stale extraction of the macro
------------------------------------------

The first ``input_coupling_unit`` entry of signoff/makring.toml rebuilt only
if_amp's extraction. The model bench also runs the macro, whose extraction
still held 31.6 um C_if plates, so sign-off refused the run as "not an
extraction of this cell" and the row gave no value. The fault now rebuilds
every drawn block (``make extracted``), and the model's IF amplifier gain
falls to -7.5 dB at tt (``signoff run signoff/makring.toml --only faults``).

if_amp layout: no gradient from Magic's resistance extraction
-------------------------------------------------------------

A first estimate of the supply drops through sign-off's RC extraction gave
every bleed source 6.66 ohm from the pin within 0.1 ohm, with no gradient
along an 88 um Metal1 rail, and so -0.013 mV of offset. Magic reads a
substrate tap or an array of cuts back as one contact area, so a whole tapped
or strapped rail became one node. scripts/rails.py now extracts the supply
nets itself, with tests on rails of known resistance (tests/test_rails.py).

if_amp layout: bleeds with an odd finger count a side
-----------------------------------------------------

Each side has 45 bleed fingers (13 on PBIAS, 32 on CTRL) with shared drain
stripes, so a strictly mirrored common centroid cannot be drawn. Each end of
the row is a one-finger drain (IFP left, IFN right), the two shared units at
the edges of the PBIAS block go one to each side, and one unit trades sides,
which puts the IFP and IFN finger centroids 0.18 um apart.

if_amp layout: shared VSS strap between the tail and its reference
------------------------------------------------------------------

The first hookup of the redrawn amplifier met the macro's VSS strap about
92 um below the core's tap, where gate_bias's input diode (the tail mirror's
reference) is tied. The core's and LO buffer's current (0.60 / 0.73 /
0.88 mA at ss_cold / tt / ff_hot) in those 2.70 ohm of strap would have put
1.6 to 2.4 mV between the tail and its reference. The amplifier's VSS now
climbs on its own TopMetal1 trunk and meets the strap at the core's tap.
The first joint there was 1 um along the strap, about 1 ohm a via level. It
is now 7.2 um long with about 60 cuts a level, 0.53 ohm for the whole VSS
path.

IF amplifier: linear range
--------------------------

The stretch row iip3 needed about 3 dB more linear range at the IF pair.

- Degeneration alone. About 120 ohm in the sources of the 9.6 um pair gave
  2 dB more IIP3 for 2 dB of gain, but raised the amplifier's input noise
  from 6.94 to 8.32 nV/rtHz, about 1.6 dB on the noise estimate, whose
  budget had 0.04 dB left. The old pair sat at 0.2 V of overdrive (gm
  2.3 mS), and the bleeds and the pair each made about 40 % of the noise.
  The pair was made twelve times wider at the same 560 uA (gm 5.2 mS), the
  loads halved so that the bleeds carry half the pair current instead of
  three quarters, and then the sources degenerated with 173 ohm.
- Common-mode loop off centre. With the smaller loads the trimmed bleed
  needed only 114 uA against the 160 uA that the error amplifier's centre
  gives, and the output common mode sat 36 mV above VREF, which cost 0.3 dB
  of IIP3 at ss_cold. The fixed bleed went from 13 to 5 fingers and the
  trimmed bleed from 32 to 24.
- Tail headroom. An early sizing read about 4 mV of tail margin at ss,
  85 C, 1.08 V, bcs, where the old circuit had 17.9 mV, because the tail
  node sat about 20 mV lower. The replica's XRS was lengthened (27.5 to
  30 um in the final circuit), which gives 54.3 mV there and 32.8 mV at the
  worst of ten seeds (compress bench, schematic).
- Power-down leakage of the wide pair. The first widened circuit drew
  1.35 uA at ff_hot in power-down (1.01 uA before), and the I/Q mode with two
  such amplifiers would have reached about 2.5 uA against its 2 uA row. In
  power-down the pair's gates sit at VSS and the tail is off, so the tail
  node floats up until the pair's and the tail's subthreshold currents
  match, and the twelve times wider pair leaked 0.2 uA a side there. A longer
  pair leaked more. A tail switch between the degeneration resistors' common
  node and the tail's drain, gated by EN, stacks a third off device into
  that path. It carries only the tail current and drops 6 to 9 mV, which a
  sixteenth-size copy in the replica follows. Power-down current is 0.99 uA
  at ff_hot, 1.84 uA for the I/Q mode (schematic).
- Compression beyond the sweeps. With the new range the compress bench found
  no 1 dB point up to -6 dBm at ff_hot, and the ten seeds at ss_cold reach
  -7.5 dBm, where that sweep ended at -8 dBm. The compress sweep now steps on
  to -4 and -2 dBm (833 ns), and the compress_mismatch sweep is -40, -30 and
  -12 to -4 dBm (500 ns).
- Planted fault no longer caught. With 3.4 kohm loads the common-mode loop's
  gain fell from about 16 to 7 dB, and without the sense bypass capacitors
  the loop still kept 82.9 / 101.4 / 117.0 degrees (ss_cold / tt / ff_hot),
  so ``cmfb_bypass_dropped`` passed its row. Other slips of the loop also
  passed or gave no crossover. The fault is now ``cmfb_bypass_on_reference``,
  the bypass plates tied to VREF instead of SENSE, which gives 40.8 degrees at
  ss_cold (stability bench on the patched schematic). A slip of the
  degeneration's length was also tried. It is caught on the schematic, but
  the compress bench simulates the extracted macro in CI, which a schematic
  patch does not reach, so it was not kept.

if_amp layout: the degenerated pair
-----------------------------------

- GP and GN coupled along the row. The first drawing of the wide pair had
  the gate tracks 0.21 um apart over 66 um, 16 fF between GP and GN and
  0.15 dB of gain at tt. The tracks are now 0.7 um apart (6 fF, 0.10 dB
  back), and the sources run between the drain tracks, which took the
  IFP-IFN coupling from 26 to 11.7 fF.
- Gate fringe of single fingers. signoff's own extraction of if_amp lists
  every finger as a device, and the kit's MOS parameters give each device a
  fringe capacitance divided by its finger count, so 96 single fingers carry
  far more gate fringe than two devices of 48. The ``if_gain`` row on that
  netlist gives 6.73 dB at ff_hot, where the merged extraction that the
  macro's benches use gives 7.25 dB. The row still holds, and nothing was
  changed for it.
- ``make rails`` could not extract the first drawing against the new
  schematic, since LVS fails. Each drawing is now extracted and simulated
  on its own revision's schematic.
- scripts/rails.py followed SREP through XRDR into XRS as if LVS merged
  them, and lost XRS. LVS merges series resistors of one width only, so the
  walk now stops at a resistor of another width, and a test checks it.

I/Q mode: final gain still moving after the early release
---------------------------------------------------------

With the widened if_amp in both paths, the iq_chain run with PD released
before a CLK edge and IBIAS off in power-down (row ``iq_wakeup_early``,
ss_cold) ended while the gain still fell by about 0.06 dB an IF period
(11.40 to 11.28 dB over the last two IF periods of the 290 ns run), so the
post found no steady final gain and the run gave no value in the first
clean-clone CI run. The same run lasting 356.7 ns gives fits over the last
IF period within 0.035 dB (11.16 to 11.13 dB), so that run is now two IF
periods longer. The slow fall is the IF amplifiers' bias settling after
IBIAS switches on at release, well inside the row's 1 dB.

LO buffer: first stage at its trip point at ss_cold
---------------------------------------------------

The self-biased inverter of the first drawn buffer, with its EN header and
footer in series, sat at its trip point, where its current rests on
VDD - Vtn - |Vtp|: 3.49 uA at ss_cold against 39.9 uA at tt (stability
bench). The extracted macro stopped converting at -5 dBm of LO at ss_cold
(-34.4 dB, lo_range bench), and at -6 dBm all ten seeds failed (-50.2 to
-43.8 dB). The first stage is now a split-gate stage biased from a replica
(design notes); the same bench gives 13.50 dB at -5 dBm and 13.11 to
13.69 dB over the ten seeds at -6 dBm with the earlier IF amplifier.

- Reference resistor in rhigh. The first reference in rhigh gave the stages
  20 / 44 / 86 uA at ss_cold / tt / ff_hot, 4.2:1, because rhigh falls to
  0.65 of nominal with bcs passives and rises at ss_cold. rppd of the same
  value gave 2.7:1 and was kept.
- Gate stress in power-down. The first version pulled VBP, and through R_b
  both stage PMOS gates, to VDD in power-down. With the LO running the PMOS
  gate then swung to 2.18 V at ff_hot and +6 dBm against a drain clamped at
  VSS. VBP is now pulled to VSS, which keeps every gate within the LO peak,
  for 41 nA more power-down current in lo_buffer at ff_hot and +6 dBm.
- Stage output above the next trip point. The first split-gate stage (2 and
  4 um, 25 / 45 / 71 uA) met every row but converted only down to -8 dBm at
  ss_cold. Its output rested at 0.63 to 0.66 V there, above taper 1's trip
  near 0.5 V, so at a low LO the antiphase latch held one side. Of six
  variants tried on the extracted macro (taper 1 as a split-gate follower,
  the latch at half width, taper 1's trip raised, the stage at 1.5, 1.6 and
  2 times its width), the stage at 1.6 times its width and current (3.2 and
  6.4 um) converts down to -12 dBm at ss_cold and fits the rows; twice the
  width did not fit the PMOS row.
- The row's deck parameter must stand in braces in the deck itself. A first
  deck set the LO amplitude through a second .param, and sign-off refused it
  as a deck that never uses {lo_dbm}.
- The 150 ns macro bench costs about 90 s a run on the extracted macro. The
  chain settles from its operating point within a few ns, so the lo_range
  bench runs 55 ns and takes the last IF period, about 40 s a run.
- Sign-off's own extraction (fingers one by one) and the merged one differ at
  the edge of conversion: the first split-gate stage converted down to
  -11 dBm on the merged extraction and to -8 dBm on sign-off's own. The rows
  are judged on sign-off's own extraction.

IF amplifier: IIP3 margin at ss_cold on the extraction
------------------------------------------------------

The widened amplifier was aimed at +2 dBm of model IIP3 at every corner, 2 dB
above the stretch row. On the schematic it gave +5.8 / +2.7 / +7.0 dBm at
tt / ss_cold / ff_hot (two recorded sizings, the second with the tail
switch). On the extracted blocks the model gives +5.2 / +1.88 / +6.7 dBm
(model bench, first clean-clone CI run of commit 1380bd8): the stretch row is
met at every corner, but ss_cold is 0.12 dB short of the +2 dBm aim. The
extraction adds 38 fF to each gate node of the wide pair, which divides the
signal against C_if and shifts the fit. A third sizing was being tried when
this entry was written and is not recorded, so the aim stays open.

Model: cubic fit of the degenerated pair
----------------------------------------

Two-tone runs of the extracted macro with the widened amplifier (-25 dBm a
tone, ``make two-tone`` on commit 1380bd8) give IIP3 +6.83 dBm at tt and
+4.75 dBm at ss_cold, against the model's +5.21 and +1.88 dBm, where 1 dB of
agreement was aimed at. The model fits its cubic term to the IF amplifier's
steps up to compression, and the degenerated pair compresses late and
abruptly as it runs out of tail current, so the fitted cubic term is larger
than the one that sets IM3 at small signals. The model errs on the
pessimistic side. A fit over the small steps alone, or a fifth-order term,
would follow the pair better; neither is built yet.
