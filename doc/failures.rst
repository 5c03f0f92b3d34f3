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
