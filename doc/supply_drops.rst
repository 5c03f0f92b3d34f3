.. Written by scripts/rails.py report from build/rails/results.csv; do not edit.

Supply drops of the IF amplifier
================================

The resistance of the VDD and VSS nets of the drawn if_amp is extracted from its GDS by
``scripts/rails.py``, every metal on a grid and every cut as its own resistor, with the cell's
pin as the reference. Each device that the supplies feed draws its current from the schematic at
the same corner through the contacts beside its fingers, and its mean drop is put in series with
it in a copy of the schematic. The macro's wiring from the cell's pins to its straps is added as
a resistor in each pin. The table gives what the drops cost against the same schematic with
none, in ``benches/if_rails.sp`` (gain from XP-XN to IFP-IFN at 30 MHz into the IF load, offset
of IFP-IFN). "Bleed" is the drop at the IFP CTRL bleeds less that at the IFN ones, "tail" the
rise of the tail's sources above the strap.

Each drawing is simulated on the schematic that it was drawn for. ``before`` is the first
drawing (git revision 97350cf), with both supply pins on Metal1 at one edge. Its wiring met the VSS strap
beside the cell, about 92 um below the core's tap, whose diode is the tail mirror's reference,
and the current of the core and the LO buffer in that stretch of strap is not in its figures.
``after`` is the present drawing, with the source-degenerated pair, interleaved bleeds and
supply planes, whose VSS meets the strap at the core's tap.

.. list-table::
   :header-rows: 1

   * - Layout
     - Corner
     - Offset (mV)
     - Gain (dB)
     - Bleed (mV)
     - Tail (mV)
   * - before
     - tt
     - -2.609
     - -0.396
     - +1.192
     - 7.15
   * - before
     - ss_cold
     - -2.536
     - -0.406
     - +1.052
     - 6.31
   * - before
     - ff_hot
     - -2.680
     - -0.381
     - +1.306
     - 7.84
   * - after
     - tt
     - -0.003
     - -0.015
     - -0.001
     - 0.53
   * - after
     - ss_cold
     - -0.002
     - -0.014
     - -0.000
     - 0.47
   * - after
     - ff_hot
     - -0.003
     - -0.016
     - -0.001
     - 0.57

Macro wiring in series with the pins: before VSS 5.93 ohm, VDD 6.31 ohm, after VSS 0.53 ohm, VDD 0.37 ohm.
Run with ``make rails``.
