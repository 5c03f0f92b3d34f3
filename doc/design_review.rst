Design review
=============

The plan was read by reviewers who had no part in it, working concrete cases
through it. Their findings R1 to R11 were fixed in the plan before the
circuits were drawn. A second reading of the plan and the specification gave
R12 to R14, which concern the wake-up testbench. An independent reading of
the IF amplifier's PMOS bleeds, an addition to the plan, gave R15 and R16.
The table gives each failing case, its severity, the fix, and the testbench
or test that covers it with its present result. Figures are from ``make
check`` of 2026-12-25, with the drawn macro (lo_buffer, mixer_core and if_amp)
extracted in every bench that holds it (the stability bench holds only
schematic blocks), given as tt / ss_cold / ff_hot unless stated.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, present result
   * - R1
     - At -14 dBm without a hold capacitor, the 4.7 GHz products (LO+RF,
       3LO-RF) on the IF nodes are as large as the IF tone and compress the
       IF pair first, pulling P1dB to about -16 dBm.
     - serious
     - C_h of 3 pF differential across XP/XN in if_amp (two cmim plates in
       antiparallel), pole near 210 MHz.
     - ``input_p1db`` at every corner and the own row
       ``hold_capacitor_products`` (compress bench). Met: products -31.3 / -33.1 / -30.1 dBc (limit -20 dBc); P1dB -10.1 / -11.1 / -9.0 dBm.
   * - R2
     - At ss_cold a fixed 0.7 V on the IF pair's gates leaves the tail in
       triode, costing gain and P1dB.
     - serious
     - Gate common mode from a replica of one pair finger at the pair's
       current density, stacked on an rppd drop for the tail's V_DS.
     - ``tail_saturation`` (compress bench: V_DS at the drawn tail less V_dsat
       of a testbench copy of the tail at the same gate voltage). Met: 109 /
       86 / 113 mV of V_DS above V_dsat.
   * - R3
     - At ff_hot, rhigh loads fall to 0.65 of nominal and gm drops hot, so the
       chain gives 4.3 to 5.2 dB.
     - serious
     - rppd loads and R_if, 12 dB or more at tt.
     - ``conversion_gain`` at every corner. Met: 12.52 / 13.32 / 11.87 dB.
   * - R4
     - In power-down at ff_hot, a boost leg keyed by FAST, the antiphase pair
       fighting clamped stages, or a clamped first stage draw tens of uA.
     - serious
     - BOOST is FAST and not PD. Every LO buffer stage and the antiphase
       latch are cut by EN header and footer switches. lo_final's only supply
       path is a header, and clamps hold its outputs low.
     - ``powerdown_current`` (ff_hot) and ``powerdown_current_tt``. Met: 1.02 uA at ff_hot, 0.40 uA at tt (sequencer cells included).
   * - R5
     - With IBIAS on in power-down and every bias leg cut, the bias source
       drives its pin to an absurd voltage.
     - serious
     - The IBIAS input diode stays connected in power-down.
     - wakeup bench prints the IBIAS pin voltage in power-down. IBIAS pin at 0.397 / 0.474 / 0.324 V with 10 uA in power-down.
   * - R6
     - A PD pulse shorter than a clock period, CLK stopped in power-down, or
       PD asserted mid-count leave FAST stuck or glitching.
     - moderate
     - PD resets every flop asynchronously, FAST is decoded from registers,
       CLK must run from release to READY.
     - Logic bench (Icarus, RTL and synthesised gates): PD pulses of 0.2 ns
       to 20 ns, CLK stopped low and high in power-down and restarted at
       release, PD asserted before FAST falls and before READY, release at
       either CLK phase, and 936 random wake-ups; 0 failures in 32180 checks
       on each netlist. Reset test: 0 unknown outputs in 135 checks each.
       Flow: PD false-pathed as asynchronous, setup slack 23.31 ns and hold
       slack 0.147 ns at the slow and fast corners with a 5 % derate, 0
       routing violations (2026-12-25).
   * - R7
     - At ss_cold the self-biased stage's loop has about 39 degrees of phase
       margin if the output pole is treated as dominant.
     - moderate
     - Input pole dominant. The margin is set by the ratio of C_in to the
       output node's capacitance (about 30), see the note below.
     - ``stability`` at every corner, with trip current and loop gain. Met: 82.9 / 79.7 / 84.9 degrees; trip 39.9 / 3.49 / 121.8 uA; loop gain 24.7 / 26.4 / 23.6 dB.
   * - R8
     - One whole sign-off run was under-counted in CPU time, mostly through
       the sequencer's cells in every deck.
     - serious
     - Sequencer cells only in chain, wakeup and powerdown, tie cells
       elsewhere. Compression is one transient per corner with stepped RF.
     - Cost per simulated ns and CI wall time in the README.
   * - R9
     - After FAST, the IF common-mode node has no source strong enough to
       charge both C_if in time.
     - moderate
     - Pre-charge of CM by a sixfold replica copy keyed by BOOST, and
       transmission gates across R_if keyed by FAST.
     - wakeup bench prints FAST's fall and the settling after it. FAST falls 93.9 / 94.2 / 93.7 ns after a release just after a CLK edge; the gain is within 1 dB of final 31 / 31 / 27 ns later.
   * - R10
     - A coherent DFT reports exactly 30 MHz whatever the chain does.
     - moderate
     - IF frequency by a free-frequency sine fit over four IF periods, only
       above a 2 mV floor.
     - pytest: 29.5 and 30.5 MHz fall outside the row, a tone below the floor
       and a dead output give no frequency. ``function_tt`` and ``function``.
   * - R11
     - The first power budget split was wrong between taper and final stage.
     - moderate
     - Budget lines corrected.
     - ``active_power`` and each block's current from the chain bench. Met: 1.72 / 1.33 / 2.18 mW, sequencer 1.1 uA at tt. Once the macro is drawn its blocks share one supply grid, so the chain no longer splits the current by block.
   * - R12
     - The wake-up bench took its final gain from the tail of a 300 ns run.
       With a 300 ns bias time constant the row would pass while the gain
       reaches 1 dB of final only after 300 ns.
     - serious
     - The final gain comes from a copy of the circuit in the same run with
       static enables (tie cells), taken once consecutive IF periods agree
       within 0.05 dB. The settling time is the window end after which the
       gain stays within 1 dB of it.
     - wakeup bench, ``final_gain_db``. Final gain 12.50 / 13.23 / 11.76 dB; wake-up 125 / 125 / 121 ns (limit 200 ns).
   * - R13
     - Wake-up was run only with PD released just after a CLK edge, which
       gives the longest FAST window and hides incomplete charging.
     - moderate
     - The wakeup bench releases PD just after a CLK edge, and with the row
       parameter early = 1 just before one (outside the recovery window), in
       two runs that go in parallel.
     - Own rows ``wakeup_release_after_edge`` and
       ``wakeup_release_before_edge``. Met: after an edge 125 / 125 / 121 ns, before an edge 96 / 92 / 88 ns.
   * - R14
     - Wake-up was never tried from the power-down state that meets 2 uA,
       with IBIAS off. A radio that restores IBIAS at release must charge
       every mirror gate from 10 uA.
     - moderate
     - The copy released before a CLK edge has IBIAS off in power-down and
       switched on at release. No lead time is needed. The NBIAS net carries
       about 140 fF of if_amp gates and charges in about 25 ns.
     - ``wakeup_release_before_edge``. Met: 96 / 92 / 88 ns from a release with IBIAS off in power-down.
   * - R15
     - At ff, 85 C, 1.08 V, wcs the bleeds' reference leg has PBIAS as its
       V_DS, which follows VDD. The bleeds lose 9 % against the tail's 1 %,
       the load drop rises to about 0.5 V and the pair nears triode: P1dB
       -13.2 dBm, gain 11.0 dB (compress bench, schematic).
     - serious
     - Common-mode feedback (``if_cmfb``) senses IFP and IFN through two
       100 kohm rhigh resistors, compares the mean with a VREF a third of
       VDD below VDD, and trims 160 uA of each side's bleed. Loop gain 13 to
       15 dB.
     - Crossing run of the compress bench at that corner (schematic,
       doc/crossings.rst). Own rows ``cmfb_stability`` (75.2 / 73.4 / 76.3
       degrees; the crossings are under R17) and ``cmfb_startup`` (69 / 71 /
       70 ns to within 10 mV of the final output common mode). Planted fault
       ``cmfb_bypass_dropped`` must fail ``cmfb_stability``.
   * - R16
     - At ss_cold the bleed-to-tail ratio rests on two 1 um² devices, so
       mismatch moves the load drop by 55 to 85 mV sigma. Over ten seeds
       P1dB spans -10.6 to -13.0 dBm.
     - serious
     - As R15. The loop holds the drop to VREF, whose divider and input
       pair match far better than the ratio of two currents.
     - Own row ``input_p1db_mismatch`` (ten seeds at ss_cold, extracted
       macro, short sweep): -10.7 to -11.5 dBm. The IF output's differential
       offset over the same seeds is printed by the stretch row
       ``if_offset_compress`` (-13.7 to +26.1 mV, 13 mV sample sigma), and
       over the ten leakage seeds at tt by ``if_offset_leakage`` (-12.5 to
       +23.8 mV).

Third round: the built mixer and the plan's next stages
--------------------------------------------------------

A reading of the built single mixer, with the stability bench run at four
more corners, gave R17 and R18. A reading of the plan's sections on the drawn
macro and the I/Q pair, with three small decks that were not kept, gave R19
to R25; R19 to R22, R24 and R25 concern the I/Q pair. Figures below are from
``make check`` of 2026-12-25 on the drawn macro (extracted, parallel fingers
merged), tt / ss_cold / ff_hot unless stated. The I/Q pair's figures are
from the whole ``signoff run signoff/makring_iq.toml`` named in the README,
on its schematic, tt / ss_cold / ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, present result
   * - R17
     - At ff, -40 C, 1.32 V with wcs passives, a crossing that the recorded
       runs had left out, the IF common-mode loop had 60.5 degrees of phase
       margin (crossover 158 MHz), and was never run with mismatch.
     - serious
     - The error amplifier runs at twice its current (160 uA tail, 80 uA
       diodes), so the trimmed bleeds mirror CTRL 2:1 and CTRL's pole moves
       well above the crossover. Loop gain and crossover are unchanged.
     - Stability bench at that crossing (schematic, doc/crossings.rst):
       69.1 degrees, and 66.6 to 73.5 degrees over ten fixed seeds (57.4 to
       66.4 before the fix). With the widened IF amplifier of the fourth
       round the loop has less gain and more margin: 118.0 to 126.7 degrees
       over the same seeds, ``cmfb_stability`` 124.8 / 119.0 / 129.8
       degrees.
       Every crossing of fast transistors with wcs passives and of slow ones
       with bcs passives, at both temperatures and supplies, is now in
       ``make crossings``.
   * - R18
     - The model-moving fault (XP wire load in pF) moved no figure of the
       model, because the model's block decks typed the top level's wire
       loads again, and it was caught only by the nine-minute model bench.
     - serious
     - The block decks take the top level's wire loads from
       ip/makring.spice, the routes between the drawn blocks from the
       macro's extraction and the hold plates from ip/if_amp.spice. The
       fault is now ``input_coupling_unit`` (C_if sized 3.16 um for 31.6 um
       in the schematic and the layout script), in signoff/if_amp.toml.
     - Caught by ``if_gain`` of the extracted if_amp alone at every corner,
       and since R28 also by the model's own row ``model_if_gain`` in
       signoff/makring.toml (README, Faults).
   * - R19
     - I/Q pair: adjacent 25 % pulses cross about 125 mV above VB at
       ss_cold, so both rings conduct at every handover.
     - serious
     - lo_pulse forms each quarter pulse as the NOR of two adjacent phases.
       Nine variants of its dead time are recorded in doc/failures.rst.
     - Row ``iq_pulse_overlap`` (iq_lo bench): -185 / -223 / -123 mV
       against at least 0, unmet and on the pending list. The variant that
       met it at every corner gave 2.1 dB of gain at ss_cold.
   * - R20
     - I/Q pair: the 25 % ring hands the IF pair about 2 dB more signal, so
       P1dB falls near -14 dBm at ss_cold.
     - serious
     - First if_amp_iq, a copy of if_amp with a 3.5 dB capacitive divider
       at C_if; since the fourth round both paths use the single mixer's
       widened if_amp (wide source-degenerated pair).
     - Rows ``iq_input_p1db`` -8.7 / -9.7 / -8.1 dBm and
       ``iq_input_p1db_mismatch`` -11.3 dBm at the worst of ten seeds at
       ss_cold (iq_compress bench), ``iq_conversion_gain`` 11.5 / 11.1 /
       11.4 dB (iq_chain bench), from the first clean-clone CI run of the
       widened amplifier (commit 1380bd8).
   * - R21
     - I/Q pair: no CMOS stage can divide 4.74 GHz at ss_cold.
     - serious
     - lo_divider: two current-mode latches of 190 uA, clocked through
       200 fF from LO2P and LO2N, no CMOS stage at 4.74 GHz.
     - Rows ``iq_divider_low`` and ``iq_divider_high`` (iq_divider bench):
       3.5 to 6.0 GHz at every corner, with lo_level and lo_pulse as its
       load; ``iq_active_power`` 4.70 mW at tt (iq_chain bench).
   * - R22
     - CI time: three new drawn configurations and an I/Q configuration
       would take CI to about 37 minutes.
     - serious
     - The model fault is on a short bench (R18). The wake-up phases run in
       parallel, the mismatch seeds of P1dB on a short sweep, the model's
       runs at the plain benches' tolerances, and the configurations side
       by side. The I/Q configuration runs first and alone; its benches use
       tie cells where the sequencer does not act, one copy of the top per
       run, and the ten-seed runs on the shortest benches that hold the
       figure.
     - Clean-clone ``.ci/run`` of commit db7f8a0: 16 min 13 s in all, of
       which ``signoff/makring_iq.toml`` 371 s alone on 8 cores, its longest
       run 206 s (README, with each bench's time).
   * - R23
     - Drawing the macro removes the wire-load line that the model fault
       patched, and the model's IF amplifier run would stay on the
       schematic while the chain simulates the extracted if_amp.
     - serious
     - The fault was replaced first (R18). lo_buffer, if_amp, mixer_core
       and makring_analog have their layout keys in signoff/makring.toml,
       so the model's block runs and the chain simulate the same
       extractions.
     - ``model_gain`` 0.005 / 0.012 / 0.023 dB on the extracted macro
       (limit 0.5 dB).
   * - R24
     - I/Q pair: lo_buffer's input loads the divider until it stops at
       ff_hot, and the divider's swing is too small for lo_buffer.
     - serious
     - lo_level: the divider outputs couple through 40 fF onto split
       gates of a self-biased first stage with a PMOS mirror, and a second
       stage trips at the first stage's resting level.
     - The divider range rows above, with lo_level as the load;
       ``iq_function`` 89.97 / 89.87 / 90.01 degrees (iq_chain bench).
   * - R25
     - I/Q pair: with 50 % drive the two rings share charge through the RF
       node, 3.2 dB a path.
     - serious
     - Quarter pulses from lo_pulse; I ring on P0 and P180, Q ring on P90
       and P270.
     - Stretch rows ``iq_ring_factor_i`` and ``iq_ring_factor_q`` +4.0 /
       +2.9 / +4.2 dB over the per-side EMF (iq_compress bench, plan check
       +4.5 dB); ``iq_lo_quadrature`` -90.0 degrees at every corner (Q's
       LO lags I's, so Q's IF leads for the upper sideband).

Fourth round: the drawn macro
-----------------------------

The signed-off extracted macro was simulated outside CI with the LO power
moved away from 0 dBm, which gave R26. A reading of the drawn lo_buffer,
if_amp and macro, with a few decks of its own, gave R27 and R28. Figures are
from the runs named in each row, on the extracted macro unless stated, tt /
ss_cold / ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, present result
   * - R26
     - At ss_cold the chain stopped converting a few dB below 0 dBm of LO:
       four of ten seeds lost the conversion at -5 dBm, and with no
       mismatch it stopped at -6 dBm. The self-biased first stage sat at its
       own trip point, with 3.5 uA there, and its EN header and footer in
       series, so its gain at 2.37 GHz was about one.
     - serious
     - A complementary first stage with its gates coupled apart: the NMOS
       self-biased through R_f, the PMOS gate biased from a replica diode
       in lo_reference at a set current (41 / 73 / 113 uA a stage). The
       EN header is the only switch in its path.
     - Own rows ``lo_range`` (-6 dBm LO, every corner) and
       ``lo_range_mismatch`` (ten seeds at ss_cold) in
       signoff/makring_analog.toml, lo_range bench. Before the fix the same
       bench gave -45.2 dB at -6 dBm and ss_cold, -50.2 to -43.8 dB over the
       seeds. ``make lo-range`` (doc/lo_range.rst) gives the lowest LO that
       converts and the gain at +6 dBm at each corner. ``lo_skew_mismatch``
       over ten seeds at ss_cold on the extracted lo_buffer, ``stability``
       and ``startup`` keep the stage's loop and start-up.
   * - R27
     - if_amp layout: the bleeds of each side lay on one side of the axis,
       on two narrow Metal1 VDD rails joined at the edges, with one narrow
       VSS rail and both pins at one edge. A rail model put -2.6 to -3.0 mV
       of systematic offset and about -0.3 dB of gain on the amplifier,
       which no bench saw because the extraction is capacitance only.
     - moderate
     - Bleeds interleaved as the pair is, Metal2 straps along every rail
       joined to Metal4 to TopMetal1 planes over the rows, both pins on
       TopMetal1, the VSS trunk beside the tail meeting the macro's strap at
       the core's tap, the mirror reference beside the tail. The script is
       split by rows and shares its helpers with layout/devices.tcl.
     - ``make rails`` (scripts/rails.py, doc/supply_drops.rst): a resistance
       extraction of VDD and VSS from the GDS, each device fed its current,
       in a copy of the if_amp testbench. First drawing -2.54 to -2.68 mV
       and -0.38 to -0.41 dB; present drawing a few microvolts and 0.015 dB.
       ``if_gain`` and ``macro_gain`` on the redrawn cell.
   * - R28
     - The circuit slip that moves a model figure (C_if sized 3.16 um for
       31.6 um) was caught in CI only by if_amp's own row, and no fault could
       make a model row fail.
     - serious
     - Own row ``model_if_gain`` (the model's IF amplifier gain, at least
       6 dB at tt) and the same patch as a fault of signoff/makring.toml,
       which rebuilds and extracts every drawn block.
     - The faults stage of ``signoff run signoff/makring.toml``: the
       patched model gives -7.5 dB at tt.

The lesser points of that reading were mended as well: ``make crossings``
now runs the drawn blocks from their extractions and names each testbench's
netlists in doc/crossings.rst, the README gives RFN's and RFP's extracted
loads (22.1 fF against 17.7 fF), and lo_buffer's taper-2 comment gives its
fan-out as about 2.5. The macro still has no supply decoupling of its own,
and every testbench drives VDD ideally at the macro's pin.

The same round asked for about 3 dB more linear range at the IF pair, so
that the stretch row iip3 is met with 2 dB in hand and the I/Q paths can use
the same if_amp (R20). The pair is now wide and source-degenerated (design
notes). On the schematic the model's IIP3 is +5.8 / +2.7 / +7.0 dBm, the
compress bench's P1dB -6.5 / -8.3 / -5.2 dBm, the chain's gain 10.0 / 10.9 /
9.6 dB, the noise estimate 14.3 dB at tt and the active power 1.69 mW at tt.
Outside CI the common-mode loop keeps 118.0 to 126.7 degrees over ten seeds
at ff, -40 C, 1.32 V, wcs, and the tail's saturation margin 32.8 to 76.9 mV
over ten seeds at ss, 85 C, 1.08 V, bcs (compress and stability benches,
schematic, build/crossings/crossings.toml).

Notes
-----

- The self-biased stage's loop gain works out to
  T0 / (1 + s(R_f C + (C + C_out) r_o) + s^2 R_f C C_out r_o), with C the
  input node's capacitance. This gives 60 degrees for any R_f once
  C / C_out >= 0.425 T0, so the margin is held by the ratio of C_in to the
  output node's load rather than by R_f C_in alone.
- The IF amplifier's loads carry PMOS current sources for three quarters of
  the pair current, an addition to the plan that lets 7 kohm rppd loads give
  the gain within the headroom. An independent reading of it gave R15 and
  R16, found it sound otherwise (offset, noise, rejection, PBIAS at wake-up,
  power-down), and led to the common-mode loop.
