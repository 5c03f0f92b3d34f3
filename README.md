# Makring

Makring is the 2.4 GHz receive mixer of a wireless microcontroller, on IHP
SG13G2 at 1.2 V. A passive double-balanced ring of four NMOS switches converts
the RF input to a 30 MHz IF with a 2.37 GHz LO. The ring gates are biased near
threshold by a replica of the switch, so the LO driver only adds the last
half volt of overdrive and stays small. A resistively loaded differential pair
lifts the IF to the gain the product needs, and a power-down pin with a small
clocked sequencer gives a wake-up time that holds at every corner. Nothing is
trimmed.

```
 LOP/LON --> lo_buffer --> lo_final --> lo_coupling --> GP/GN
             self-biased   final         C_c to the gates,  |
             first stage,  inverters     R_b to VB          v
             taper                           ^          +--------+
                                             |          |  quad  | <-- RFP/RFN
 IBIAS ----> gate_bias --------- VB ---------+          +--------+
             replica diode, boost leg                    XP/XN
                  |                                        v
                  +--- IBIAS net (tail mirror) ------>  if_amp  --> IFP/IFN
 CLK, PD --> makring_seq --> EN, FAST, BOOST              C_h, C_if, pair,
                         --> READY                        rppd loads
```

The analog chain is one drawn macro, makring_analog, which holds lo_buffer,
mixer_core (quad, lo_final, lo_coupling and gate_bias) and if_amp. makring is
the top level with the macro, the sequencer and the wire loads from the pads
and the sequencer to the macro's pins.

makring_iq is a second top level, the I/Q mode: one LO driver, clocked at
twice the LO frequency, drives two rings on the same RF pins, and each ring
has its own IF amplifier. It is on the schematic only and is signed off by
its own configuration, `signoff/makring_iq.toml` (see "I/Q mode" below). The
single mixer is unchanged by it.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst), generated from the
runs below by `make datasheet`. Each block has a short design note in
[doc/design_notes.rst](doc/design_notes.rst), the plan's review and the runs
that cover it are in [doc/design_review.rst](doc/design_review.rst), and the
failures met on the way in [doc/failures.rst](doc/failures.rst).

## Status

| Block | Schematic | Layout | DRC | LVS | Extracted | Own row on the block alone |
|---|---|---|---|---|---|---|
| lo_buffer | `ip/lo_buffer.spice` (lo_selfbias, lo_reference) | `layout/lo_buffer.tcl`, 36.8 x 33.2 um | 0 errors | match, 41 devices | C only, 117.6 fF | `lo_skew`, `lo_skew_mismatch` (signoff/lo_buffer.toml) |
| mixer_core | `ip/mixer_core.spice` with `quad`, `lo_final`, `lo_coupling`, `gate_bias` | `layout/mixer_core.tcl`, 82.4 x 48.6 um | 0 errors | match, 38 devices | C only, 171.3 fF | `lo_leakage_rf` (signoff/mixer_core.toml) |
| if_amp | `ip/if_amp.spice` (if_stage, if_cmfb) | `layout/if_amp.tcl` with `if_pair`, `if_bleed`, `if_cmfb`, `if_input`, `if_logic`, 88.0 x 103.6 um | 0 errors | match, 65 devices | C only, 720.4 fF | `if_gain` (signoff/if_amp.toml) |
| makring_analog | `ip/makring_analog.spice` | `layout/makring_analog.tcl`, 120.3 x 194.4 um, LEF | 0 errors | match, 144 devices | C only, 1140 fF | `macro_gain`, `macro_if`, `lo_range`, `lo_range_mismatch` (signoff/makring_analog.toml) |
| makring_seq | `rtl/makring_seq.sv`, synthesised | placed and routed by the stock flow, 0 router violations | KLayout deck not run | not run | no | logic and flow rows (signoff/makring.toml) |
| makring | `ip/makring.spice` | not drawn: the macro and the sequencer's routed block are not joined yet | - | - | - | - |
| lo_divider | `ip/lo_divider.spice` | not drawn | - | - | - | `iq_divider_low`, `iq_divider_high` (signoff/makring_iq.toml) |
| lo_level | `ip/lo_level.spice` (lo_split, lo_follow) | not drawn | - | - | - | `iq_level_stability` (signoff/makring_iq.toml) |
| lo_pulse | `ip/lo_pulse.spice` (lo_nor) | not drawn | - | - | - | `iq_pulse_overlap` (signoff/makring_iq.toml), unmet |
| lo_iq, mixer_iq, makring_iq_analog | `ip/lo_iq.spice`, `ip/mixer_iq.spice`, `ip/makring_iq_analog.spice` | not drawn | - | - | - | - |
| makring_iq | `ip/makring_iq.spice` | not drawn | - | - | - | every row of signoff/makring_iq.toml |

DRC is the kit's KLayout deck and LVS Magic and netgen, as `signoff run`
does them for each configuration of kind analog; the device counts are after
parallel fingers are merged. `layout/rules.py` measures LU.b and the
wide-metal spacing rules on every drawn block's GDS (`make rules`), and finds
no violation: the farthest N+ area lies 6.0 um from a substrate tie in
if_amp and the macro (at most 20 um), and the closest neighbour of a wide
Metal1 line is 0.245 um (at least 0.22 um).

## Results

Figures from the `signoff run signoff/makring.toml` that `.ci/run` made on a
clean clone of commit 1380bd8 with an empty HOME on 2026-12-25, on this
8-core machine. The circuits, layouts and benches of the single mixer are the
same in the final commit, which changed the model bench's handling of a cubic
term that does not compress (see Faults), the I/Q mode's early wake-up run
and documents. Every bench whose deck instantiates makring or makring_analog
simulated the macro's capacitance-only extraction, with its parallel fingers
merged (`make extracted`, `layout/merge_fingers.py`), and the synthesised
sequencer as the kit's cells. The stability bench holds only lo_selfbias,
lo_reference, if_stage and if_cmfb, so its rows stay on the schematic. The
model bench's ring, IF amplifier, chain and wake runs hold the extracted
blocks and macro, its feedthrough and noise runs the schematic groups. The
table is generated by `scripts/results_table.py` from that run's folders; a
blank cell is a corner that the row's bench does not run, and a row with
seeds gives its worst seed, or the range of a printed row. Own rows of the
project follow the specification's rows. Every row of the spec stage was met
in that run (24 of 24), including the stretch row iip3 at every corner.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Netlist | Run |
|---|---|---|---|---|---|---|---|
| function_tt | chain.if_mhz | >= 29.7 and <= 30.3 MHz at tt | 30.01 | 29.98 | 30 | extracted macro | chain bench |
| function | chain.if_mhz | >= 29.7 and <= 30.3 MHz | 30.01 | 29.98 | 30 | extracted macro | chain bench |
| conversion_gain | chain.gain_db | >= 6 dB | 10.29 | 11.24 | 9.743 | extracted macro | chain bench |
| input_p1db | compress.ip1db_dbm | >= -14 dBm | -6.911 | -8.87 | -5.46 | extracted macro | compress bench |
| lo_leakage_rf | leakage.lo_rf_db | >= 35 dB at tt, worst of 10 seeds | 57.61 |  |  | extracted macro | leakage bench |
| wakeup | wakeup.wakeup_ns | <= 200 ns | 116.7 | 125 | 120.8 | extracted macro | wakeup bench |
| active_power | chain.power_mw | <= 4.8 mW at tt | 1.783 | 1.388 | 2.243 | extracted macro | chain bench |
| powerdown_current | powerdown.idd_ua | <= 2 uA at ff_hot | 0.3988 |  | 1.079 | extracted macro | powerdown bench |
| model_gain | model.gain_error_db | <= 0.5 dB | 0.01049 | 0.003221 | 0.01473 | model (block runs on the extracted blocks and macro) | model bench |
| iip3 (stretch) | model.iip3_dbm | >= 0 dBm | 5.207 | 1.881 | 6.68 | model (block runs on the extracted blocks and macro) | model bench |
| noise_figure (stretch) | model.nf_dsb_db | printed | 14.29 | 14.16 | 14.47 | model (block runs on the extracted blocks and macro) | model bench |
| stability | stability.phase_margin_deg | >= 60 deg | 91.2 | 91.72 | 90.94 | schematic | stability bench |
| startup | startup.settle_ns | <= 200 ns | 32.28 | 44.62 | 21.62 | extracted macro | startup bench |
| logic_bench | logic.failures | <= 0 at tt | 0 |  |  | RTL and synthesised gates, Icarus | logic bench |
| logic_reset | logic.unknown_outputs | <= 0 at tt | 0 |  |  | RTL and synthesised gates, Icarus | logic bench |
| flow_setup | flow.setup_slack_ns | >= 0 ns at tt | 23.31 |  |  | routed sequencer, OpenROAD | flow bench |
| flow_hold | flow.hold_slack_ns | >= 0 ns at tt | 0.1469 |  |  | routed sequencer, OpenROAD | flow bench |
| flow_route | flow.route_violations | <= 0 at tt | 0 |  |  | routed sequencer, OpenROAD | flow bench |
| wakeup_release_after_edge | wakeup.wakeup_ns | <= 200 ns | 116.7 | 125 | 120.8 | extracted macro | wakeup bench |
| wakeup_release_before_edge | wakeup.wakeup_ns | <= 200 ns | 95.83 | 95.83 | 87.5 | extracted macro | wakeup bench |
| tail_saturation | compress.tail_vds_margin_mv | >= 0 mV | 140.1 | 123.2 | 144.5 | extracted macro | compress bench |
| hold_capacitor_products | compress.hf_product_dbc | <= -20 dBc | -30.79 | -32.85 | -29.35 | extracted macro | compress bench |
| powerdown_current_tt (stretch) | powerdown.idd_ua | <= 2 uA at tt | 0.3988 |  | 1.079 | extracted macro | powerdown bench |
| cmfb_stability | stability.cmfb_phase_margin_deg | >= 60 deg | 124.8 | 119 | 129.8 | schematic | stability bench |
| cmfb_startup | startup.cmfb_settle_ns | <= 200 ns | 40.93 | 70.57 | 64.14 | extracted macro | startup bench |
| model_if_gain | model.if_gain_db | >= 6 dB at tt | 7.527 | 8.129 | 7.256 | model (block runs on the extracted blocks and macro) | model bench |
| input_p1db_mismatch | compress_mismatch.ip1db_dbm | >= -14 dBm at ss_cold, worst of 10 seeds |  | -9.968 |  | extracted macro | compress_mismatch bench |
| if_offset_compress (stretch) | compress_mismatch.if_offset_mv | printed at ss_cold, range over 10 seeds |  | -17.88 to 11.77 |  | extracted macro | compress_mismatch bench |
| if_offset_leakage (stretch) | leakage.if_offset_mv | printed at tt, range over 10 seeds | -16.27 to 11 |  |  | extracted macro | leakage bench |

`make schematic-figures` was not rerun for the widened IF amplifier and the
new LO first stage, so this README has no schematic column beside the
extracted one this time. The schematic figures of the new circuits, from the
runs made while they were designed, are in the design review's fourth round
(doc/design_review.rst).

The drawn blocks alone, from their own configurations in the same CI run
(Magic's extraction as it is, fingers not merged). if_gain on this netlist
lies about 0.5 dB below the merged extraction's, because the kit's MOS model
divides its fringe capacitance by the finger count, and Magic lists each of
the pair's 96 fingers as its own device:

| Row | Configuration | Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| lo_skew | lo_buffer | DP/DN skew (ps), mixer_core schematic as load | -5 to 5 | -0.20 | -0.04 | +0.24 |
| lo_skew_mismatch | lo_buffer | the same over ten seeds (ps) | -5 to 5 | | -2.66 to +2.14 | |
| duty_dp, duty_dn (stretch) | lo_buffer | DP and DN duty cycle (%) | printed | 49.1, 49.0 | 49.9, 50.0 | 48.4, 48.9 |
| duty_dp_mismatch, duty_dn_mismatch (stretch) | lo_buffer | the same over ten seeds (%) | printed | | 47.2 to 53.3, 46.5 to 53.1 | |
| if_gain | if_amp | XP-XN to IFP-IFN at 30 MHz into 5 kohm and 0.5 pF per side (dB) | >= 6 | 7.04 | 7.67 | 6.73 |
| if_common_mode (stretch) | if_amp | output common mode (mV) | printed | 733 | 641 | 831 |
| lo_leakage_rf | mixer_core | LO below 0 dBm at the RF terminations, worst of ten seeds (dB) | >= 35 | 56.8 | | |
| macro_gain | makring_analog | conversion gain, -40 dBm RF, 0 dBm LO, enables tied on (dB) | >= 6 | 9.84 | 10.86 | 9.19 |
| macro_if | makring_analog | IF frequency (MHz) | 29.7 to 30.3 | 30.00 | 30.00 | 30.00 |
| lo_range | makring_analog | conversion gain with the LO at -6 dBm available, 55 ns run (dB) | >= 6 | 9.88 | 11.07 | 9.11 |
| lo_range_mismatch | makring_analog | the same over ten seeds (dB) | >= 6 | | 10.87 to 11.17 | |

Further figures printed by the same sign-off run (extracted macro where the
bench holds it; tt / ss_cold / ff_hot):

| Figure | Bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| makring_seq supply current, clock gated after READY (uA) | chain | 1.14 | 1.00 | 1.56 |
| IF peak, differential (mV), RF -40 dBm | chain | 14.6 | 16.3 | 13.7 |
| FAST fall after release, released after / before a CLK edge (ns) | wakeup | 93.9 / 63.6 | 94.2 / 64.0 | 93.7 / 63.5 |
| settling after FAST, after / before a CLK edge (ns) | wakeup | 22.8 / 32.2 | 30.8 / 31.9 | 27.1 / 24.1 |
| final gain of the static-enable copy (dB) | wakeup | 10.24 | 11.22 | 9.62 |
| IBIAS pin in power-down, 10 uA on (V) | wakeup | 0.400 | 0.470 | 0.320 |
| supply current of one LO first stage (uA) | stability | 73.0 | 41.3 | 112.8 |
| loop gain of the LO first stage (dB) | stability | 19.2 | 19.5 | 18.8 |
| common-mode loop gain, crossover (dB, MHz) | stability | 7.3, 44 | 8.1, 38 | 6.1, 44 |
| IF output common mode after start-up (V) | startup | 0.732 | 0.644 | 0.830 |
| LO at RF, best and worst of 10 seeds at tt (below the LO, dB) | leakage | 83.3 / 57.6 | | |
| P1dB, best and worst of 10 seeds at ss_cold (dBm) | compress_mismatch | | -8.09 / -9.97 | |

Once the macro is drawn its blocks share one supply grid, so the chain no
longer splits the supply current by block; the block testbenches of `make
blocks` print each block's current on the schematic.

Datasheet curves, from the run folders of the same run and of the crossing runs
(`make plots`):

![Conversion gain against RF power, compress bench and the model's polynomial](doc/compression.png)

![Conversion gain against time after PD release, wakeup bench, and the model's wake-up](doc/wakeup.png)

![Conversion gain and P1dB at the sign-off corners and the crossings, compress bench](doc/corners.png)

## Model

`makring/model.py` is a behavioural model whose parameters come from block
runs that the model bench (`makring/model_bench.py`, decks in
`benches/model/`) makes at the corner that sign-off gives it. The ring run
(the extracted lo_buffer and mixer_core into the IF amplifier's hold plates,
once open and once with a 1 kohm test resistor) gives the ring's conversion
factor and source impedance. The IF amplifier run (extracted if_amp) gives
its gain into the load and its input admittance (.ac), and its fundamental
and second harmonic over twelve input steps, to which the third-order
polynomial is fitted. The conversion gain is the product of the ring factor,
the coupling into the amplifier beside C_h, and the amplifier's gain. The
bench's own chain run (the extracted macro with tie cells, -40 dBm RF) gives
the transistors' gain at the same corner, and `model.gain_error_db` is the
difference.

The block decks type no wire load and no hold plate of their own. They take
the top level's wire loads from `ip/makring.spice`, the routes between the
drawn blocks from the macro's extraction (each net's capacitance in the
macro less what each block's own extraction has on its port,
`makring/circuit.py`) and the hold plates from `ip/if_amp.spice`.

The LO feedthrough adds the drawn core's own imbalance, taken from the
ring run, to the kit's mismatch of the switches (threshold and channel
length), of the final and first taper inverters' trip points and of C_c,
each through a sensitivity from the feedthrough run (schematic groups, one
imbalance per copy). The wake-up takes the bias nodes' time constants after
FAST falls from the wake run (the extracted macro from enable, FAST held for
the longest sequencer window), and the noise figure is an estimate from
.noise with the switches held in one state (`makring/noise.py`), on the IF
amplifier's schematic halves so that each device's share can be named.

Figures of the model bench in the same run, beside the transistor figures
that they stand for, from the same script:

| Figure | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Conversion gain (dB) | model | 10.23 | 11.22 | 9.604 |
| Conversion gain (dB) | model bench's chain run, extracted macro | 10.24 | 11.22 | 9.589 |
| Model less transistors, magnitude (dB) | model | 0.01049 | 0.003221 | 0.01473 |
| Input P1dB (dBm) | model | -4.429 | -7.754 | -2.955 |
| Input P1dB (dBm) | compress bench, extracted macro | -6.911 | -8.87 | -5.46 |
| IIP3, two tones 1 MHz apart (dBm) | model | 5.207 | 1.881 | 6.68 |
| LO leakage below LO, median (dB) | model | 65.51 |  |  |
| LO leakage below LO, worst of ten (dB) | model (expected) | 62.24 |  |  |
| LO leakage below LO, median (dB) | leakage bench, 10 seeds, extracted macro | 63.59 |  |  |
| LO leakage below LO, worst of ten (dB) | leakage bench, 10 seeds, extracted macro | 57.61 |  |  |
| LO leakage of the drawn core, no mismatch (dB) | model (ring run) | 65.76 | 65.88 | 66.36 |
| Bias time constant after FAST (ns) | model | 6.678 | 5.554 | 6.708 |
| Wake-up, release after a CLK edge (ns) | model | 126 | 124.9 | 127.8 |
| Wake-up, release after a CLK edge (ns) | wakeup bench, extracted macro | 116.7 | 125 | 120.8 |
| DSB noise figure at the IF (dB), estimate | model | 14.29 | 14.16 | 14.47 |

The model's LO leakage median lies within 2 dB of the seeds' median, and its
expected worst of ten seeds is 4.6 dB more optimistic than the seed run's
worst. It leaves out the mismatch of the lo_buffer devices beyond the first
taper stage, and the account of that is under "Model: LO feedthrough 12 dB
short of the seeds" in [doc/failures.rst](doc/failures.rst).

The degenerated pair compresses late and then abruptly, as it runs out of
tail current, which a cubic term does not follow: the model's P1dB is 1.1 to
2.5 dB above the compress bench's. The model's IIP3, from the same fit, meets
the stretch row at every corner, but at ss_cold (+1.88 dBm on the extracted
blocks, +2.67 dBm on the schematic) it is 0.12 dB short of the +2 dBm that
was aimed at for margin (see doc/failures.rst).

The model's wake-up is 3 to 8 ns later than the wakeup bench. It takes the
IF amplitude during the FAST window as constant and its recovery as one
exponential, which errs on the late side.

A two-tone run of the chain (`make two-tone`, extracted macro, tones at
2.400 and 2.401 GHz, -25 dBm each, on a clone of commit 1380bd8) checks the
polynomial against the transistors: IM3 -63.7 dBc and IIP3 +6.83 dBm at tt,
-59.5 dBc and +4.75 dBm at ss_cold, against the model's +5.21 and +1.88 dBm.
The transistors are 1.6 and 2.9 dB better than the model, outside the 1 dB
that was aimed at: the cubic term is fitted to the amplifier's steps up to
compression, where the degenerated pair runs out of tail current, while the
two tones at -25 dBm stay in its linear region, so the model is pessimistic
(doc/failures.rst). With the earlier amplifier the two agreed within 0.5 dB.
The noise figure is an estimate: it leaves out
the noise folded from the LO's harmonics and the switches' time-varying
noise. Its deck checks that the rppd and rhigh resistors make noise (their
shares are printed).

## Sequencer

`rtl/makring_seq.sv` is synthesised by Yosys to the kit's cells. Its testbench
`benches/logic/makring_seq_tb.sv` holds an independent reference model and
compares every output 0.5 ns after each CLK and PD change, on the RTL and on
the synthesised gates with the kit's cell models in Icarus
(`scripts/logic_bench.py`). The cases are the normal wake-up, release just
after and just before either CLK edge, PD pulses from 0.2 ns to 20 ns inside
the synchroniser, between FAST and READY, across a CLK edge and after READY,
PD held for four periods before FAST falls and before READY, CLK stopped low
and high in power-down and restarted at release, and a fixed-seed random run
of 40000 half periods. The reset test (`benches/logic/makring_seq_reset_tb.sv`)
starts three sequencers with every flop, latch and input unknown and counts
any X or Z on an output from PD assertion to READY.

`scripts/flow_bench.py` takes the RTL through the kit's stock
OpenROAD-flow-scripts flow (`flow/config.mk`, platform ihp-sg13g2) with
CORNERS = slow fast (the kit's slow 1.08 V 125 C and fast 1.32 V -40 C
Liberty), a 5 % derate and a fixed seed. `flow/constraint.sdc` false-paths PD,
which is asynchronous. The slacks are read from one OpenROAD session per
corner on the final database with that corner's Liberty alone.

The logic and flow benches in the same run, from the same script:

| Figure | Value |
|---|---|
| Testbench checks on RTL / gates | 32180 / 32180 |
| Failures on RTL / gates | 0 / 0 |
| Reset-test checks on RTL / gates | 135 / 135 |
| Unknown outputs after reset, RTL / gates | 0 / 0 |
| Setup slack, slow / fast corner (ns) | 23.310 / 24.177 |
| Hold slack, slow / fast corner (ns) | 0.423 / 0.147 |
| Detailed-routing violations | 0 |

## Corners and mismatch

Each block's shortest bench also ran once outside CI at the crossings of the
ranges. `make crossings` now runs every drawn block from its extraction and
names each testbench's netlists in its report, but its run on this commit
had not finished when it was made, so the figures below and in
doc/crossings.rst are still those of the earlier circuits on the schematic,
at these crossings: ss at -40 C with 1.08 V and
1.32 V and bcs passives, ss at 85 C with 1.08 V and 1.32 V and bcs passives,
ff at 85 C with 1.08 V and 1.32 V and wcs passives, ff at -40 C with 1.08 V
and 1.32 V and wcs passives, sf and fs at 27 C and 1.2 V, the powerdown bench
at ff, 85 C, 1.08 V and the wakeup bench at ff, 85 C, 1.08 V, wcs passives.
Every row held there. The weakest cases were P1dB -11.6 dBm at ff, -40 C,
1.08 V, wcs, common-mode phase margin 69.1 degrees at ff, -40 C, 1.32 V, wcs,
the hold-capacitor products at -28.0 dBc at ss, -40 C, 1.32 V, bcs, and the
tail's saturation margin, 17.9 mV at ss, 85 C, 1.08 V, bcs. The stability
bench also ran over ten fixed seeds at ff, -40 C, 1.32 V, wcs, where the
common-mode loop's margin spans 66.6 to 73.5 degrees (design review R17).
Every figure, with the command that made it, is in
[doc/crossings.rst](doc/crossings.rst), generated by `scripts/crossings.py
report`.

Mismatch runs with ten fixed seeds in CI: LO leakage at tt (leakage bench on
the macro, and the core alone in `signoff/mixer_core.toml`), input
compression at ss_cold (own row `input_p1db_mismatch`, on a short sweep of
-40, -30 and -12 to -4 dBm), the LO buffer's skew at ss_cold (own row
`lo_skew_mismatch`), the conversion with a -6 dBm LO at ss_cold (own row
`lo_range_mismatch`), and the IF output's differential DC offset over
both sets of seeds (stretch rows `if_offset_compress` and
`if_offset_leakage`, printed). Merged fingers take one draw of the kit's
length mismatch for each device, as the schematic does, which is slightly
more pessimistic than Magic's finger-by-finger netlist.

## Layout

Each block is drawn by a short Magic script from the kit's device
generators, with hand-placed rectangles for the wiring: `layout/lo_buffer.tcl`,
`layout/mixer_core.tcl` (with `layout/quad.tcl`, `layout/lo_final.tcl`,
`layout/lo_coupling.tcl` and `layout/gate_bias.tcl`), `layout/if_amp.tcl`,
and `layout/makring_analog.tcl`, which sources the three and places them.
`layout/write.tcl` draws one of them and writes its GDS and its LEF, and
`layout/gds_fix.py` adds the EXTBlock that Magic leaves out of rppd and
rhigh and the nSD it leaves out of rhigh.

- lo_buffer has both sides mirrored about one axis: latch, first and second
  taper stages and the split-gate first stage, with R_f, R_b, C_in and C_p
  outside them (C_p above C_in on the same LO plate) and the bias replica
  lo_reference at the right end. DP and DN leave straight down 5 um either
  side of the axis.
- mixer_core shares one axis with its LO path: lo_final on top, lo_coupling
  with C_c and R_b mirrored, and the quad below, a common-centroid array of
  two-finger parts with dummies. The gate-bias replica sits beside the quad
  in the same orientation, under its 36 by 36 um decoupling capacitor.
- if_amp has the two C_h plates, in antiparallel, and the two C_if plates
  mirrored about its axis over the resistors. The input pair is one
  common-centroid row of two-finger units (ABBA six times, mirrored on the
  other half) with its sources split and a dummy at each end, and the two
  degeneration resistors lie side by side about the axis between the pair
  and the tail. The bleeds of the two sides are interleaved in the same
  way. Metal2 straps run along every supply rail and join Metal4 to
  TopMetal1 planes over the rows, and both supply pins are on TopMetal1
  (`make rails` below). The script is split by rows (`if_pair`, `if_bleed`,
  `if_cmfb`, `if_input`, `if_logic`) and takes its helpers from
  `layout/devices.tcl`, as mixer_core's blocks do.
- makring_analog puts lo_buffer above the core and if_amp below it on the
  core's axis. DP and DN run straight down, 2 um each, and XP and XN jog
  0.54 um towards the axis in mirror image, 7.3 um each. RFP and RFN leave on
  Metal5 to the left and right edges. RFN's route is 32 um longer, and the
  macro's extraction gives 23.3 fF on RFN against 17.7 fF on RFP. FAST,
  BOOST, EN and IBIAS come from four columns right of the blocks, away from
  the LO lines at the top, beside the VSS and VDD straps that join every
  block's Metal1 rails. if_amp's VSS climbs on its own TopMetal1 trunk and
  meets the strap at the core's tap, where gate_bias's input diode, the
  tail mirror's reference, is tied. Every port is labelled on metal in the
  top cell.

`make rails` (scripts/rails.py, outside CI) extracts the resistance of
if_amp's VDD and VSS from the GDS, feeds each device its current from the
schematic and simulates the drops in a copy of the if_amp testbench
(benches/if_rails.sp), for the present drawing and the first one. The drops
cost -0.002 to -0.003 mV of systematic output offset and -0.015 dB of gain,
against -2.5 to -2.7 mV and -0.4 dB for the first drawing
([doc/supply_drops.rst](doc/supply_drops.rst), generated).

![makring_analog layout, drawn by layout/plot.py from the built GDS](doc/layout_macro.png)

![mixer_core layout, drawn by layout/plot.py from the built GDS](doc/layout.png)

The macro's LEF (`build/layout/makring_analog.lef`, written by Magic with
its inner metal as obstructions) passes sign-off's lef check in
`signoff/makring_analog.toml`. The sequencer stays the stock flow's routed
block beside the macro; joining their GDS is later work.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 V to 1.32 V |
| RFP, RFN | input | 2.4 GHz RF from 50 ohm per side. About 5 kohm to VSS on chip holds the ring at VSS, so the pins may be AC-coupled |
| LOP, LON | input | 2.37 GHz LO, 0 dBm available in total from 50 ohm per side, AC-coupled on chip |
| IFP, IFN | output | 30 MHz IF, for 5 kohm differential and 0.5 pF per side |
| IBIAS | input | 10 uA sunk into the chip. It may stay on in power-down, where it flows through the input diode alone, or be switched on at PD release with no lead time |
| PD | input | power-down, active high, asynchronous |
| CLK | input | 32 MHz reference clock. It must run from PD release until READY |
| READY | output | high from the sixth CLK edge after release, status only |

makring_analog has the same analog ports and takes EN, FAST and BOOST from
the sequencer in place of PD, CLK and READY. Its pins lie on the macro's
edges: LOP and LON on TopMetal1 at the top, IFP and IFN on Metal3 at the
bottom, RFP and RFN on Metal5 at the left and right, and IBIAS, EN, FAST,
BOOST, VDD and VSS on Metal3 at the bottom of their columns and straps.

## Wake-up

PD high cuts every bias leg and LO stage, holds the final LO inverters low,
stops the sequencer's clock and holds FAST high. On release EN follows at
once. The sequencer synchronises the release in two flops and FAST falls on
the third CLK edge, 62.5 ns to 94 ns after release. While FAST and BOOST are
high, the boost leg charges VB, a replica copy pre-charges the IF amplifier's
common-mode node and switches short R_b and R_if. READY rises on the sixth
edge, after which the sequencer's clock gate closes.

## I/Q mode

makring_iq gives I and Q outputs at 30 MHz for image rejection. A 4.74 GHz
LO at LO2P and LO2N clocks a current-mode divide-by-two whose four phases are
90 degrees apart by construction. lo_level lifts them to CMOS with a
high-impedance input, and lo_pulse makes each ring gate's quarter pulse as
the NOR of two adjacent phases. The I ring gets P0 and P180, the Q ring P90
and P270, both rings share the RF pins and one gate_bias, and each ring
drives its own if_amp, the single mixer's widened amplifier, whose linear
range takes the 2 dB more signal that the quarter-pulse ring hands it.
Four small clamps hold the rings' hold nodes at VSS while
FAST is high. The sequencer is the single mixer's, and its EN, FAST and
BOOST serve both paths.

```
 LO2P/LO2N --> lo_divider --> lo_level --> lo_pulse --> lo_coupling (I) --> quad (I) --> if_amp (I) --> IFIP/IFIN
 4.74 GHz      two CML        split-gate    NOR of two   lo_coupling (Q) --> quad (Q) --> if_amp (Q) --> IFQP/IFQN
               latches        stages to     adjacent           ^               ^
                              CMOS          phases             |               RFP/RFN shared
 IBIAS ----> gate_bias -- VB ----------------------------------+ (both rings)
 CLK, PD --> makring_seq --> EN, FAST, BOOST (both paths), READY
```

| Port | Direction | Description |
|---|---|---|
| LO2P, LO2N | input | 4.74 GHz LO, 0 dBm available in total from 50 ohm per side, AC-coupled on chip |
| RFP, RFN | input | as makring, shared by both rings |
| IFIP, IFIN | output | I at 30 MHz, for 5 kohm differential and 0.5 pF per side |
| IFQP, IFQN | output | Q at 30 MHz, leading I by 90 degrees for RF above the LO, same load |
| IBIAS, PD, CLK, READY, VDD, VSS | | as makring |

### Results

Figures from the `signoff run signoff/makring_iq.toml` of the clean-clone
`.ci/run` of commit f884c6f on 2026-12-25, verdict SIGNOFF OPEN (the two rows
under "Known misses" below are on the pending list). Both IF amplifiers are
the single mixer's widened if_amp. Every bench simulates the schematic, with
estimated wire loads, and the synthesised sequencer as the kit's cells where
it acts. The table is generated by `scripts/results_table.py iq` from that run's
folders; a blank cell is a corner that the row does not run, and a row with
seeds gives its worst seed, or the range of a printed row.

| Row | Figure | Limit | tt | ss_cold | ff_hot | Netlist | Run |
|---|---|---|---|---|---|---|---|
| iq_wakeup_early | iq_chain.wakeup_ns | <= 200 ns at ss_cold |  | 125 |  | schematic | iq_chain bench, early = 1 |
| iq_function_tt | iq_chain.phase_deg | >= 70 and <= 110 deg at tt | 89.98 |  |  | schematic | iq_chain bench |
| iq_function | iq_chain.phase_deg | >= 70 and <= 110 deg | 89.98 | 90 | 90.02 | schematic | iq_chain bench |
| iq_if_i | iq_chain.if_i_mhz | >= 29.7 and <= 30.3 MHz | 29.9 | 29.92 | 29.9 | schematic | iq_chain bench |
| iq_if_q | iq_chain.if_q_mhz | >= 29.7 and <= 30.3 MHz | 29.9 | 30.03 | 29.79 | schematic | iq_chain bench |
| iq_conversion_gain | iq_chain.gain_db | >= 6 dB | 11.5 | 11.09 | 11.38 | schematic | iq_chain bench |
| iq_image_rejection | iq_compress.image_rejection_db | >= 30 dB at tt, worst of 10 seeds | 27 |  |  | schematic | iq_compress bench, sweep = 0 |
| iq_image_rejection_corners (stretch) | iq_chain.image_rejection_db | printed | 76.12 | 66.89 | 66.71 | schematic | iq_chain bench |
| iq_image_rejection_ss_cold (stretch) | iq_compress.image_rejection_db | printed at ss_cold, range over 10 seeds |  | 5.309 to 49.07 |  | schematic | iq_compress bench |
| iq_ring_factor_i (stretch) | iq_compress.ring_i_db | printed | 4.136 | 3.017 | 4.316 | schematic | iq_compress bench |
| iq_ring_factor_q (stretch) | iq_compress.ring_q_db | printed | 4.132 | 3.061 | 4.249 | schematic | iq_compress bench |
| iq_input_p1db | iq_compress.ip1db_dbm | >= -14 dBm | -8.671 | -9.659 | -8.138 | schematic | iq_compress bench |
| iq_input_p1db_mismatch | iq_compress.ip1db_dbm | >= -14 dBm at ss_cold, worst of 10 seeds |  | -11.26 |  | schematic | iq_compress bench |
| iq_pulse_overlap | iq_lo.crossing_margin_mv | >= 0 mV | -183.2 | -221.8 | -123.4 | schematic | iq_lo bench |
| iq_lo_leakage | iq_lo.lo_rf_db | >= 35 dB at tt, worst of 10 seeds | 47.86 |  |  | schematic | iq_lo bench |
| iq_lo_quadrature | iq_lo.lo_phase_q_deg | >= -110 and <= -70 deg | -90 | -90.03 | -90 | schematic | iq_lo bench |
| iq_active_power | iq_chain.power_mw | <= 4.8 mW at tt | 4.721 |  |  | schematic | iq_chain bench |
| iq_powerdown_current | iq_powerdown.idd_ua | <= 2 uA at ff_hot |  |  | 1.836 | schematic | iq_powerdown bench |
| iq_wakeup | iq_chain.wakeup_ns | <= 200 ns | 129.2 | 125 | 129.2 | schematic | iq_chain bench |
| iq_divider_low | iq_divider.lowest_ghz | <= 4 GHz | 3.5 | 3.5 | 3.5 | schematic | iq_divider bench |
| iq_divider_high | iq_divider.highest_ghz | >= 6 GHz | 6 | 6 | 6 | schematic | iq_divider bench |
| iq_divider_idle (stretch) | iq_divider.idle_swing_mv | printed | 6.952 | 5.275 | 5.349 | schematic | iq_divider bench |
| iq_level_stability | iq_stability.phase_margin_deg | >= 60 deg | 96.08 | 97.9 | 96.66 | schematic | iq_stability bench |
| iq_startup | iq_startup.settle_ns | <= 200 ns | 41.03 | 45.25 | 34.18 | schematic | iq_startup bench |

### Known misses

- `iq_pulse_overlap`: adjacent gate pulses cross 123 to 223 mV above VB,
  where the row asks for below. Both rings conduct briefly at every
  handover. Nine recorded variants of the pulse stage are in
  [doc/failures.rst](doc/failures.rst); each one that bought the dead time
  lost pulse height, and with it gain and P1dB at ss_cold.
- `iq_image_rejection`: the worst of ten seeds at tt is below 30 dB. The
  breakdown in [doc/iq_budget.rst](doc/iq_budget.rst) puts the phase error
  in lo_level, whose 50 uA stages meet their offsets on slow edges; three
  recorded attempts did not lower it within the power row.
- Over mismatch at ss_cold, where the pulses overlap most, the phase of Q
  against I spreads much further than at tt, and one of the ten P1dB seeds
  gives 146 degrees and 5.9 dB of gain (stretch row
  `iq_image_rejection_ss_cold`). No row covers it, and a board at the slow,
  cold corner would see it. It stands with the two rows above on the
  pending list.
- At the crossing ff, 85 C, 1.08 V with wcs passives the divider divides 3.5
  to 4.74 GHz but not 6.0 GHz (`make crossings-iq`, schematic); its loads'
  RC is slowest there. The row holds at the three sign-off corners and the
  other four crossings, which reach 6.0 or 6.5 GHz.
- The test `test_settling_offset_is_not_imbalance` in `tests/test_iq.py` is
  an expected failure: the quadrature fit reads an exponential settling
  shorter than its window as imbalance. The benches measure once the paths
  have settled, four IF periods after FAST for the image rejection.

### Other runs

- Image-rejection budget (`make iq-budget`, outside CI): ten seeds at tt
  with the kit's mismatch on one group of blocks at a time,
  [doc/iq_budget.rst](doc/iq_budget.rst).
- Divider range and pulse check at the crossings (`make crossings-iq`,
  outside CI): the I/Q section of [doc/crossings.rst](doc/crossings.rst).
- Wake-up with PD released just before a CLK edge and IBIAS switched on at
  release, at tt and ff_hot (`signoff sim signoff/makring_iq.toml iq_chain
  --corner tt,ff_hot --at early=1 --samples 0`, outside CI, schematic):
  95.8 and 100 ns. CI runs this case at ss_cold alone (row
  `iq_wakeup_early`).

### Cost

One I/Q chain from PD release with the sequencer's cells, 230 ns at tt, took
151 s in that run, 0.66 s per simulated ns; the compress bench, which ties
EN and drives FAST and BOOST through kit buffers, took 0.32 s per simulated
ns at tt. Every bench was planned from these two figures: the sequencer is
simulated only where it acts (the chain bench), the ten-seed runs are the
shortest that hold their figure (133 ns for the image rejection, 250 ns for
P1dB, 40 ns for the LO leakage), and the release just before a CLK edge runs
at ss_cold alone. The whole configuration took 352 s of wall time alone on
8 cores, with one ngspice thread a run; its longest run, 217 s, is the early
release at ss_cold, which is listed first so that it starts at once. Wall
time of each bench's runs in that run, from a run folder's first file to its
last, up to eight at once:

| Bench | Runs | Shortest (s) | Longest (s) | Sum (s) |
|---|---|---|---|---|
| iq_chain | 4 | 151 | 217 | 707 |
| iq_compress | 23 | 40 | 84 | 1455 |
| iq_divider | 3 | 26 | 27 | 79 |
| iq_lo | 13 | 20 | 22 | 268 |
| iq_powerdown | 1 | 27 | 27 | 27 |
| iq_stability | 3 | 0 | 0 | 1 |
| iq_startup | 3 | 16 | 16 | 47 |

## Building and running

The project needs the tools of this machine's image: ngspice with the kit's
OSDI models, Yosys with read_slang, Magic with the kit's set-up, Icarus
Verilog, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME` (default
`/opt/orfs/flow`), KLayout's Python module (installed into `build/venv`), the
IHP SG13G2 kit under `PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a `signoff run` that ends in
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands on the pending list below.

On a fresh machine, from the checkout:

| Command | What it does |
|---|---|
| `make chain` | builds the sequencer netlist, the Python environment, the layouts and their extractions, then runs the whole chain at tt and prints its figures |
| `make check` | what CI runs: build, pytest, the rule script, then `signoff run` on every configuration in `signoff/` at once, the others at a lower priority than `signoff/makring.toml`, whose spec check and model fault take longest |

Other targets: `make signoff` runs the whole sign-off of `signoff/makring.toml`;
`make layout` draws every block with Magic into `build/layout/`;
`make extracted` extracts each drawn block with `signoff extract` and merges
its parallel fingers into `build/extracted/NAME.merged.spice`;
`make rules` measures LU.b and the wide-metal spacing rules on every GDS;
`make model` runs the model bench at the three corners; `make logic` runs the
sequencer's testbench and reset test; `make flow` runs its OpenROAD flow;
`make two-tone` runs the two-tone check of the model's polynomial at tt and
ss_cold; `make lo-range` steps the LO from -16 to +6 dBm on the extracted
macro at each corner and writes `doc/lo_range.rst`; `make rails` estimates
if_amp's supply drops and writes `doc/supply_drops.rst`;
`make plots` redraws the datasheet curves from that run's raw files and the
layout pictures from the built GDS; `make datasheet` writes
`doc/datasheet.rst` from the same runs;
`build/venv/bin/python scripts/results_table.py` prints the results tables from
that run's folders; `make schematic-figures` runs the benches that hold the
macro on its schematic, for the side-by-side table; `make blocks CORNER=tt`
runs the one-block testbenches of `benches/blocks/` (LO chain, ring with its
gate bias, IF amplifier) at one corner, outside sign-off; `make crossings`
runs each block's shortest bench at the crossing corners and writes
`doc/crossings.rst`; `make crossings-iq` runs the I/Q mode's divider and LO
benches at its crossings and writes their section there; `make iq-budget`
runs the image-rejection budget into `doc/iq_budget.rst`;
`build/venv/bin/python scripts/results_table.py iq` prints the I/Q table
from the last whole run of `signoff/makring_iq.toml`, and
`build/venv/bin/python scripts/datasheet.py iq` writes the datasheet's I/Q
section from it.

`.ci/run` installs the Debian packages it needs and then calls `make check`.

| Folder | Content |
|---|---|
| `ip/` | hand-written subcircuits, one block a file |
| `layout/` | Magic scripts drawing each block and the macro, the GDS fix, the finger merge, the own rule script and the layout picture |
| `rtl/` | the sequencer |
| `flow/` | the sequencer's configuration and constraints for the stock OpenROAD flow |
| `benches/` | ngspice testbenches, named as the limits expect; `benches/model/` the model's block runs, `benches/logic/` the sequencer's testbenches, `benches/blocks/` the one-block testbenches |
| `makring/` | measurement code used by the testbenches (raw files, tones, IF frequency, compression, wake-up), the circuit-file readers, the model and its bench |
| `signoff/` | the configurations, the locked limits, the drawn blocks' shared corners (`signoff/common/`) and the pending list |
| `tests/` | pytest cases (synthetic raw files written at test time by `tests/rawwriter.py`), and under `tests/faults/` the planted faults |
| `doc/` | datasheet, design notes, design review, design failures, crossing corners (generated) and pictures |

## Run time

The whole `.ci/run` on a clean clone of commit f884c6f with an empty HOME
(apt, synthesis, Python environment, layouts and their extractions, pytest,
rule script, then all six sign-off configurations at once) took 26 min 56 s
of wall time on 2026-12-25 on this 8-core machine, exit 0. Other simulations
ran on the machine at the same time (the two-tone runs and the tail of the
IF amplifier's design runs, most of them at the lowest priority), so this
is an upper figure; the benches' wall times below are inflated by them as
well. `signoff/makring.toml` took 1257 s (spec check 1084 s, faults 172 s)
and ended SIGNOFF PASS, `signoff/makring_analog.toml` 1275 s, `signoff/mixer_core.toml`
605 s, `signoff/if_amp.toml` 321 s and `signoff/lo_buffer.toml` 273 s, each
SIGNOFF PASS, and `signoff/makring_iq.toml` 1568 s, SIGNOFF OPEN. The single
mixer's benches in that run, each run folder's wall time from its first file
to its last:

| Bench | Runs | Shortest (s) | Longest (s) | Sum (s) |
|---|---|---|---|---|
| chain | 3 | 343 | 558 | 1254 |
| compress | 3 | 373 | 411 | 1175 |
| compress_mismatch | 10 | 121 | 156 | 1465 |
| flow | 1 | 84 | 84 | 84 |
| leakage | 10 | 43 | 55 | 473 |
| logic | 1 | 2 | 2 | 2 |
| model | 3 | 304 | 323 | 936 |
| powerdown | 2 | 110 | 159 | 269 |
| stability | 3 | 1 | 1 | 3 |
| startup | 3 | 43 | 50 | 136 |
| wakeup | 6 | 290 | 555 | 2362 |

The CI run of the commit before, 97350cf, took 16 min 2 s with the I/Q
configuration run alone first. This change adds the lo_range rows (13 runs of
55 ns on the extracted macro), ten lo_skew seeds, the model fault's model run
at tt, and longer compress sweeps; whether a clean machine brings CI under
15 minutes was not measured here.

The extracted macro with Magic's finger-by-finger netlist ran the start-up
bench in 75 s at tt against 16 s on the schematic; with its fingers merged
it takes 22 s. The sequencer's cells make a deck about three times as slow
per simulated ns, which is why the benches where the sequencer does not act
tie EN, FAST and BOOST with tie cells. The two release phases of the wakeup
bench run in parallel, and the model's block runs use the plain benches'
tolerances.

## Faults

Planted faults are patches applied by `signoff run` to a copy of the project;
each patch's first lines say that it is a deliberate test bug.

| Fault | Configuration | Patch | Caught by |
|---|---|---|---|
| cmfb_bypass_on_reference | `signoff/makring.toml` | ties the bypass capacitors across the common-mode sense resistors of if_cmfb to VREF instead of SENSE | row `cmfb_stability`: 40.8 degrees at ss_cold in the stability bench on the patched schematic (limit 60) |
| input_coupling_unit | `signoff/if_amp.toml` | sizes C_if 3.16 um on a side for 31.6 um, in `ip/if_amp.spice` and `layout/if_amp.tcl` alike | row `if_gain`: the extracted if_amp alone gives -19.2 to -17.1 dB over the corners (limit 6 dB) |
| input_coupling_unit | `signoff/makring.toml` | the same patch; every drawn block is built and extracted again | row `model_if_gain`: the model's IF amplifier gain at tt, -15.5 dB in a run of the model bench on a patched copy (limit 6 dB) |
| lo_final_tie_missing | `signoff/mixer_core.toml` | draws lo_final's substrate tie without its implant and contacts | `make rules`: LU.b, 26.5 um from the farthest N+ area to a tie (limit 20 um) |
| sync_stage_skipped | `signoff/makring.toml` | enables the window counter from the first synchroniser flop | row `logic_bench`: FAST falls and READY rises one CLK edge early, 9224 failures on RTL and gates together (limit 0) |
| iq_phases_swapped | `signoff/makring_iq.toml` | swaps the divider's I and Q pairs at lo_level's inputs in `ip/lo_iq.spice` | row `iq_lo_quadrature`: the Q ring's LO leads by +90.0 degrees at every corner in the iq_lo bench, schematic (limit -110 to -70), 29 s |

The widened IF amplifier's common-mode loop has about 7 dB of loop gain, so
without its sense bypass capacitors it keeps more than 80 degrees of phase
margin, and the earlier fault that dropped them was no longer caught. It was
replaced by a slip of one net (doc/failures.rst). The model-moving fault is
also a fault of `signoff/makring.toml`, where it must fail the model's own
row `model_if_gain`. With C_if at a tenth of its size the IF amplifier's
cubic term no longer compresses, so the model bench then prints no model
P1dB (with a note) and gives the rest of its figures.

## Pending

Every row and part that is not met or not built yet stands in
`signoff/pending`, which CI prints, with its reason. Every row of the
specification is built, measured and met on the extracted macro, and the own
rows `lo_range` and `lo_range_mismatch` are met at every corner and every
seed at ss_cold. For the single mixer the one open item is the sign-off
command's: it prints 'met on the schematic' for rows of kind models (see the
pending list for how the extracted netlist is shown instead). The I/Q mode
has two unmet rows, `iq_pulse_overlap` and `iq_image_rejection`, each after
its recorded attempts and with its best figure, and its blocks are not drawn
(`layout-iq`); see "Known misses" in the I/Q section.

Not done with this change, and not on the pending list because no row or
part of the specification stands behind them:

- The two-tone runs of the widened IF amplifier at tt and ss_cold lie 1.6
  and 2.9 dB above the model's IIP3, outside the 1 dB aimed at (Model).
- `make crossings` now runs the drawn blocks from their extractions, but its
  run on this commit had not finished, so doc/crossings.rst still holds the
  earlier run on the schematic.
- `make lo-range` (doc/lo_range.rst) ran on the new LO first stage with the
  earlier IF amplifier; the gain levels there are about 2.5 dB above the
  present ones, and the LO levels at which the chain converts are set by the
  LO path.
- The datasheet (generated by `scripts/datasheet.py` from the clean-clone
  CI run of f884c6f and the two-tone runs) was written without `make plots`,
  so its curves (doc/compression.png, doc/wakeup.png, doc/corners.png) and
  the layout pictures still show the earlier circuits and drawing.
- The model's IIP3 at ss_cold is +1.88 dBm on the extracted blocks, which
  meets the stretch row but is 0.12 dB short of the +2 dBm aimed at for
  margin.
