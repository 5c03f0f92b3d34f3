Makring receive mixer
=====================

Makring converts a 2.4 GHz RF input to a 30 MHz IF with a 2.37 GHz LO, on IHP SG13G2 at 1.2 V. A
passive double-balanced ring of four NMOS switches, biased near threshold by a replica, does the
conversion in voltage mode into a hold capacitor, and a resistively loaded differential pair with
common-mode feedback lifts the IF into a 5 kohm load. A power-down pin and a clocked sequencer give a
wake-up within 200 ns at every corner. Nothing is trimmed.

Every figure below names its source: the extracted core (mixer_core drawn and extracted, the other
blocks as schematics), the schematic, or the model built from block runs at the same corner. Typical
figures are at tt (27 C, 1.2 V). Min and max are over the corners tt, ss_cold (-40 C, 1.08 V, wcs
passives) and ff_hot (85 C, 1.32 V, bcs passives), and over mismatch seeds where a footnote says so.

Block diagram
-------------

::

   LOP/LON --> lo_buffer --> lo_final --> lo_coupling --> GP/GN
               self-biased   final        C_c, R_b to VB    |
               first stage                    ^          +------+
                                              |          | quad | <-- RFP/RFN
   IBIAS ----> gate_bias ----- VB ------------+          +------+
                    |                                      XP/XN
                    +---- tail mirror ---------------->  if_amp --> IFP/IFN
   CLK, PD --> makring_seq --> EN, FAST, BOOST, READY

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.2 V nominal
   * - RFP, RFN
     - input
     - 2.4 GHz RF from 50 ohm per side, held at VSS by about 5 kohm on chip
   * - LOP, LON
     - input
     - 2.37 GHz LO, 0 dBm available in total, AC-coupled on chip
   * - IFP, IFN
     - output
     - 30 MHz IF into 5 kohm differential and 0.5 pF per side
   * - IBIAS
     - input
     - 10 uA sunk into the chip, may stay on in power-down
   * - PD
     - input
     - power-down, active high, asynchronous, a pulse of any width restarts the wake-up
   * - CLK
     - input
     - 32 MHz, must run from PD release until READY
   * - READY
     - output
     - high from the sixth CLK edge after release, status only

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - -40
     - 27
     - 85
     - C
   * - LO available power, both sides
     -
     - 0
     -
     - dBm
   * - Bias current IBIAS
     -
     - 10
     -
     - uA
   * - CLK frequency
     -
     - 32
     -
     - MHz

Electrical characteristics
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 26 8 8 8 12 7 14 6

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
     - Note
   * - Conversion gain
     - 12
     - 12.7
     - 13.4
     - >= 6
     - dB
     - extracted core
     - [1]_
   * - Input 1 dB compression
     - -11.6
     - -10.4
     - -9.23
     - >= -14
     - dBm
     - extracted core
     - [2]_
   * - Input IP3, model (stretch)
     - -1.44
     - -0.478
     - 0.715
     - >= 0
     - dBm
     - model
     - [3]_
   * - LO leakage at RF, below LO
     - 54.6
     - 63.2
     - 72.6
     - >= 35
     - dB
     - extracted core
     - [4]_
   * - LO leakage at RF, model
     - 60.9
     - 64.4
     - 
     - 
     - dB
     - model
     - [5]_
   * - Wake-up time
     - 117
     - 125
     - 125
     - <= 200
     - ns
     - extracted core
     - [6]_
   * - Wake-up time, model
     - 126
     - 128
     - 128
     - 
     - ns
     - model
     - [7]_
   * - Active power
     - 1.23
     - 1.68
     - 2.13
     - <= 4.8 at tt
     - mW
     - extracted core
     - [8]_
   * - Power-down current
     - 
     - 0.395
     - 0.938
     - <= 2 at ff_hot
     - uA
     - extracted core
     - [9]_
   * - DSB noise figure at the IF, estimate
     - 15
     - 15.2
     - 15.6
     - 
     - dB
     - model
     - [10]_
   * - Model gain less transistor gain
     - 0.0008
     - 0.0008
     - 0.009
     - <= 0.5
     - dB
     - model
     - [11]_
   * - LO first stage phase margin
     - 83.3
     - 83.3
     - 84.5
     - >= 60
     - deg
     - schematic
     - [12]_
   * - IF common-mode loop phase margin
     - 65.6
     - 67.8
     - 69.9
     - >= 60
     - deg
     - schematic
     - [13]_
   * - IF output common mode
     - 0.715
     - 0.806
     - 0.903
     - 
     - V
     - extracted core
     - [14]_
   * - Hold capacitor products at the IF pair
     - -34.7
     - -32.2
     - -30.8
     - <= -20
     - dBc
     - extracted core
     - [15]_

.. [1] RF -40 dBm available, LO 0 dBm available, IF load 5 kohm differential and 0.5 pF per side, sequencer as the kit's cells. Chain bench, corners tt (typ), ss_cold and ff_hot.
.. [2] Available RF power at 1 dB gain drop, RF stepped from -40 to -6 dBm. Compress bench, the three corners and ten fixed mismatch seeds at ss_cold (-11.59 to -11.14 dBm).
.. [3] Two tones 1 MHz apart, from the third-order polynomial fitted to the IF amplifier's block run, the ring taken as linear. Model bench. A two-tone transistor run of the chain at tt (-25 dBm per tone, extracted core, two_tone bench) gave -0.33 dBm against the model's -0.48 dBm.
.. [4] LO power into both 50 ohm RF terminations, RF source at zero, tt, ten fixed mismatch seeds: min is the worst seed, typ the median. Leakage bench.
.. [5] The drawn core's own imbalance (ring run) plus the kit's mismatch of the switches' threshold and length, the final and first taper inverters' trip points and C_c, through sensitivities from the feedthrough run, tt. min is the expected worst of ten seeds, typ the median. Model bench.
.. [6] PD release to gain within 1 dB of final, read at the end of a one-IF-period sliding window, release just after a CLK edge, IBIAS on throughout. Wakeup bench.
.. [7] FAST's fall at the third CLK edge, then the IF amplitude recovering with the bias nodes' step-weighted time constant, read as the wakeup bench reads it. Model bench.
.. [8] Supply power while converting, the 10 uA bias current counted at VDD. Chain bench.
.. [9] PD high, IBIAS off, LO and CLK running, read from a transient. Powerdown bench at tt (typ) and ff_hot (max).
.. [10] Estimate from .noise with the switches held in one state: total output noise over the part from the two 50 ohm sources at 30 MHz. It leaves out the noise folded from the LO's harmonics and the switches' time-varying noise. Model bench.
.. [11] Magnitude of the model's conversion gain less that of the model bench's own chain run at the same corner (extracted core, enables held by tie cells). Model bench.
.. [12] Loop broken at the self-biased stage's input. Stability bench.
.. [13] Loop broken at the trimmed bleeds' gates. Stability bench.
.. [14] After start-up, no RF. Startup bench.
.. [15] Larger of the 4.77 GHz and 4.71 GHz products at the pair's gates against the IF tone, -14 dBm RF. Compress bench.

The model
---------

The model (``makring/model.py``) builds the conversion gain from the ring's conversion factor into the
hold capacitor C_h, the ring's source impedance, the admittance that the IF amplifier adds beside C_h,
and the amplifier's gain into its load. Each comes from a block run made by the model bench at the
corner that sign-off gives it. Compression and intermodulation come from a third-order polynomial
fitted to the IF amplifier's fundamental and second harmonic over stepped input amplitudes, with the
ring taken as linear. The LO feedthrough adds the drawn core's own imbalance to the kit's mismatch
through measured sensitivities. The wake-up uses the bias nodes' time constants after FAST falls. The
noise figure is an estimate from .noise with the switches held in one state.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Model parameter or figure
     - tt
     - ss_cold
     - ff_hot
   * - Ring conversion factor into C_h (dB)
     - 2.983
     - 3.13
     - 2.788
   * - Ring source resistance (ohm)
     - 349.6
     - 409.8
     - 349.2
   * - Hold pole (MHz)
     - 151.4
     - 117.5
     - 168.4
   * - Coupling into the IF amplifier (dB)
     - -0.03202
     - -0.03539
     - -0.03439
   * - IF amplifier gain into its load (dB)
     - 9.727
     - 10.2
     - 9.174
   * - Model conversion gain (dB)
     - 12.68
     - 13.3
     - 11.93
   * - Chain conversion gain, own run (dB)
     - 12.68
     - 13.29
     - 11.92
   * - a1, XP-XN to IF
     - 3.059
     - 3.235
     - 2.867
   * - a3 (1/V^2)
     - -11.54
     - -14.73
     - -8.6
   * - Input P1dB, model (dBm)
     - -10.11
     - -11.08
     - -8.921
   * - Bias time constant after FAST (ns)
     - 7.004
     - 6.32
     - 6.901
   * - IF amplitude with FAST high, share of final
     - 0.362
     - 0.4554
     - 0.3192
   * - LO leakage, drawn core alone, no mismatch (dB)
     - 64.61
     - 64.27
     - 65.28
   * - Output noise at 30 MHz (nV/sqrt(Hz))
     - 22.12
     - 20.18
     - 23.75
   * - Noise share of the IF pair (%)
     - 35.7
     - 35.91
     - 34.03
   * - Noise share of the PMOS bleeds (%)
     - 33.54
     - 36
     - 31.63
   * - Noise share of the rppd resistors (%)
     - 17.73
     - 14.28
     - 21.6
   * - Noise share of the rhigh sense resistors (%)
     - 0.1068
     - 0.07297
     - 0.1619


Curves
------

.. figure:: compression.png

   Conversion gain against available RF power. Points from the compress bench (extracted core), lines
   from the model's polynomial through the front end, at each corner.

.. figure:: wakeup.png

   Conversion gain against time after PD release, wakeup bench (extracted core). Dotted lines are the
   model's wake-up time for a release just after a CLK edge.

.. figure:: corners.png

   Conversion gain and P1dB from the compress bench at the sign-off corners (extracted core) and at the
   crossings of the supply, temperature and process ranges (schematic).

.. figure:: layout.png

   mixer_core as drawn (82.4 x 48.6 um): the quad in common centroid, lo_final and lo_coupling on the
   quad's axis, and the gate-bias replica with its decoupling capacitor beside the quad.

Sequencer
---------

FAST falls on the third CLK edge after PD release, 62.5 ns to 94 ns after it, and READY rises on the
sixth. PD resets every flop asynchronously, and the sequencer's clock is gated off in power-down and
once READY is high.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Sequencer check
     - Figure
     - Limit
   * - Failures of the self-checking testbench, RTL and gates
     - 0
     - 0
   * - Outputs unknown after reset, RTL and gates
     - 0
     - 0
   * - Worst setup slack, slow and fast corners, 5 % derate (ns)
     - 23.31
     - >= 0
   * - Worst hold slack, slow and fast corners, 5 % derate (ns)
     - 0.147
     - >= 0
   * - Detailed-routing violations
     - 0
     - 0


This datasheet is generated by ``scripts/datasheet.py`` (``make datasheet``) from the run
folders of one whole ``signoff run`` of ``signoff/makring.toml`` (signoff 1.6c,
verdict PASS, ended 2026-12-25), the ``make two-tone`` run and the plots
of ``make plots``.
