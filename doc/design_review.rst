Design review
=============

The plan was read by reviewers who had no part in it, working concrete cases
through it. Their findings R1 to R11 were fixed in the plan before the
circuits were drawn. A second reading of the plan and the specification gave
R12 to R14, which concern the wake-up testbench. An independent reading of
the IF amplifier's PMOS bleeds, an addition to the plan, gave R15 and R16.
The table gives each failing case, its severity, the fix, and the testbench
or test that covers it with its present result. Figures are from
``signoff run -j 6 signoff/makring.toml`` of 2026-12-25, with the drawn
mixer_core extracted in every bench that holds it (the stability bench holds
only schematic blocks), given as tt / ss_cold / ff_hot unless stated.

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
       ``hold_capacitor_products`` (compress bench). Met: products -32.2 / -34.7 / -30.8 dBc (limit -20 dBc); P1dB -10.4 / -11.3 / -9.2 dBm.
   * - R2
     - At ss_cold a fixed 0.7 V on the IF pair's gates leaves the tail in
       triode, costing gain and P1dB.
     - serious
     - Gate common mode from a replica of one pair finger at the pair's
       current density, stacked on an rppd drop for the tail's V_DS.
     - ``tail_saturation`` (chain bench prints V_DS less V_dsat from the tail
       device's operating point). Met: 109 / 85 / 113 mV of V_DS above V_dsat.
   * - R3
     - At ff_hot, rhigh loads fall to 0.65 of nominal and gm drops hot, so the
       chain gives 4.3 to 5.2 dB.
     - serious
     - rppd loads and R_if, 12 dB or more at tt.
     - ``conversion_gain`` at every corner. Met: 12.71 / 13.41 / 11.99 dB.
   * - R4
     - In power-down at ff_hot, a boost leg keyed by FAST, the antiphase pair
       fighting clamped stages, or a clamped first stage draw tens of uA.
     - serious
     - BOOST is FAST and not PD. Every LO buffer stage and the antiphase
       latch are cut by EN header and footer switches. lo_final's only supply
       path is a header, and clamps hold its outputs low.
     - ``powerdown_current`` (ff_hot) and ``powerdown_current_tt``. Met: 0.94 uA at ff_hot, 0.40 uA at tt (sequencer cells included); 0.76 uA at ff, 85 C, 1.08 V (crossing run, schematic).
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
     - ``stability`` at every corner, with trip current and loop gain. Met: 83.3 / 84.5 / 84.4 degrees; trip 20.0 / 1.75 / 60.9 uA; loop gain 24.7 / 26.4 / 23.6 dB.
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
     - wakeup bench prints FAST's fall and the settling after it. FAST falls 93.8 / 94.1 / 93.6 ns after a release just after a CLK edge; the gain is within 1 dB of final 31 / 27 / 23 ns later.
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
     - ``active_power`` and each block's current from the chain bench. Met: 1.68 / 1.23 / 2.13 mW; lo_buffer 354 uA, mixer_core 340 uA, if_amp 697 uA, sequencer 1.1 uA at tt.
   * - R12
     - The wake-up bench took its final gain from the tail of a 300 ns run.
       With a 300 ns bias time constant the row would pass while the gain
       reaches 1 dB of final only after 300 ns.
     - serious
     - The final gain comes from a copy of the circuit in the same run with
       static enables (tie cells), taken once consecutive IF periods agree
       within 0.05 dB. The settling time is the window end after which the
       gain stays within 1 dB of it.
     - wakeup bench, ``final_gain_db``. Final gain 12.70 / 13.30 / 11.95 dB; wake-up 125 / 121 / 117 ns (limit 200 ns).
   * - R13
     - Wake-up was run only with PD released just after a CLK edge, which
       gives the longest FAST window and hides incomplete charging.
     - moderate
     - The wakeup bench releases one copy just after a CLK edge and another
       just before one (outside the recovery window), and reports the larger
       time.
     - Own rows ``wakeup_release_after_edge`` and
       ``wakeup_release_before_edge``. Met: after an edge 125 / 121 / 117 ns, before an edge 96 / 92 / 88 ns; the row reports the larger.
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
       doc/crossings.rst): P1dB -11.6 dBm, gain 11.6 dB. Own rows
       ``cmfb_stability`` (67.8 / 65.6 / 69.9 degrees; 63.5 degrees at the
       worst crossing, ss, -40 C, 1.32 V, bcs) and ``cmfb_startup`` (68 / 67
       / 69 ns to within 10 mV of the final output common mode). Planted
       fault ``cmfb_bypass_dropped`` must fail ``cmfb_stability``.
   * - R16
     - At ss_cold the bleed-to-tail ratio rests on two 1 um² devices, so
       mismatch moves the load drop by 55 to 85 mV sigma. Over ten seeds
       P1dB spans -10.6 to -13.0 dBm.
     - serious
     - As R15. The loop holds the drop to VREF, whose divider and input
       pair match far better than the ratio of two currents.
     - Own row ``input_p1db_mismatch`` (ten seeds at ss_cold, extracted
       core): -11.1 to -11.6 dBm. The IF output's differential offset over
       the same seeds is printed by the stretch row ``if_offset_compress``
       (-9.9 to +35.6 mV, 16 mV sample sigma), and over the ten leakage seeds
       at tt by ``if_offset_leakage`` (-8.7 to +32.7 mV).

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
