Makring receive mixer
=====================

Makring converts a 2.4 GHz RF input to a 30 MHz IF with a 2.37 GHz LO, on IHP SG13G2 at 1.2 V. A
passive double-balanced ring of four NMOS switches, biased near threshold by a replica, does the
conversion in voltage mode into a hold capacitor, and a resistively loaded differential pair with
common-mode feedback lifts the IF into a 5 kohm load. A power-down pin and a clocked sequencer give a
wake-up within 200 ns at every corner. Nothing is trimmed.

Every figure below names its source: the extracted macro (makring_analog drawn with lo_buffer,
mixer_core and if_amp, extracted with capacitance only), the schematic, or the model built from block
runs at the same corner. Typical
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
     - power-down, active high, asynchronous, a pulse restarts the wake-up when it is long enough to reset the sequencer, and a shorter one is ignored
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
     - 9.74
     - 10.3
     - 11.2
     - >= 6
     - dB
     - extracted macro
     - [1]_
   * - Conversion gain, LO at -6 dBm
     - 9.11
     - 9.88
     - 11.2
     - >= 6
     - dB
     - extracted macro
     - [2]_
   * - Input 1 dB compression
     - -9.97
     - -6.91
     - -5.46
     - >= -14
     - dBm
     - extracted macro
     - [3]_
   * - Input IP3, model (stretch)
     - 1.88
     - 5.21
     - 6.68
     - >= 0
     - dBm
     - model
     - [4]_
   * - Input IP3, two tones
     - 
     - 6.83
     - 
     - 
     - dBm
     - extracted macro
     - [5]_
   * - LO leakage at RF, below LO
     - 57.6
     - 63.6
     - 83.3
     - >= 35
     - dB
     - extracted macro
     - [6]_
   * - LO leakage at RF, model
     - 62.2
     - 65.5
     - 
     - 
     - dB
     - model
     - [7]_
   * - Wake-up time
     - 117
     - 117
     - 125
     - <= 200
     - ns
     - extracted macro
     - [8]_
   * - Wake-up time, release before a CLK edge
     - 87.5
     - 95.8
     - 95.8
     - <= 200
     - ns
     - extracted macro
     - [9]_
   * - Wake-up time, model
     - 125
     - 126
     - 128
     - 
     - ns
     - model
     - [10]_
   * - Active power
     - 1.39
     - 1.78
     - 2.24
     - <= 4.8 at tt
     - mW
     - extracted macro
     - [11]_
   * - Power-down current
     - 
     - 0.399
     - 1.08
     - <= 2 at ff_hot
     - uA
     - extracted macro
     - [12]_
   * - DSB noise figure at the IF, estimate
     - 14.2
     - 14.3
     - 14.5
     - 
     - dB
     - model
     - [13]_
   * - Model gain less transistor gain
     - 0.0032
     - 0.01
     - 0.015
     - <= 0.5
     - dB
     - model
     - [14]_
   * - LO first stage phase margin
     - 90.9
     - 91.2
     - 91.7
     - >= 60
     - deg
     - schematic
     - [15]_
   * - IF common-mode loop phase margin
     - 119
     - 125
     - 130
     - >= 60
     - deg
     - schematic
     - [16]_
   * - IF output common mode
     - 0.644
     - 0.732
     - 0.83
     - 
     - V
     - extracted macro
     - [17]_
   * - Hold capacitor products at the IF pair
     - -32.9
     - -30.8
     - -29.3
     - <= -20
     - dBc
     - extracted macro
     - [18]_

.. [1] RF -40 dBm available, LO 0 dBm available, IF load 5 kohm differential and 0.5 pF per side, sequencer as the kit's cells. Chain bench, corners tt (typ), ss_cold and ff_hot.
.. [2] LO -6 dBm available, RF -40 dBm, enables tied on, 55 ns from the operating point. lo_range bench of signoff/makring_analog.toml at the three corners and over ten fixed mismatch seeds at ss_cold (10.87 to 11.17 dB). The LO input range is -6 to +6 dBm available at every corner; make lo-range (doc/lo_range.rst) steps the LO from -16 to +6 dBm on the extracted macro and finds the lowest level that converts at each corner.
.. [3] Available RF power at 1 dB gain drop, RF stepped from -40 to -6 dBm. Compress bench at the three corners, and the compress_mismatch bench over ten fixed mismatch seeds at ss_cold (-9.97 to -8.09 dBm).
.. [4] Two tones 1 MHz apart, from the third-order polynomial fitted to the IF amplifier's block run, the ring taken as linear. Model bench.
.. [5] Two tones at 2.400 and 2.401 GHz, -25 dBm each, from the IM3 products at the IF. two_tone bench (make two-tone) at tt, and 4.75 dBm at ss_cold against the model's 1.88 dBm.
.. [6] LO power into both 50 ohm RF terminations, RF source at zero, tt, ten fixed mismatch seeds: min is the worst seed, typ the median. Leakage bench.
.. [7] The drawn core's own imbalance (ring run) plus the kit's mismatch of the switches' threshold and length, the final and first taper inverters' trip points and C_c, through sensitivities from the feedthrough run, tt. min is the expected worst of ten seeds, typ the median. Model bench.
.. [8] PD release to gain within 1 dB of final, read at the end of a one-IF-period sliding window, release just after a CLK edge, IBIAS on throughout. Wakeup bench.
.. [9] As above with PD released just before a CLK edge, the shortest FAST window, and IBIAS off in power-down and switched on at release. Wakeup bench with early = 1.
.. [10] FAST's fall at the third CLK edge, then the IF amplitude recovering with the bias nodes' step-weighted time constant, read as the wakeup bench reads it. Model bench.
.. [11] Supply power while converting, the 10 uA bias current counted at VDD. Chain bench.
.. [12] PD high, IBIAS off, LO and CLK running, read from a transient. Powerdown bench at tt (typ) and ff_hot (max).
.. [13] Estimate from .noise with the switches held in one state: total output noise over the part from the two 50 ohm sources at 30 MHz. It leaves out the noise folded from the LO's harmonics and the switches' time-varying noise. Model bench.
.. [14] Magnitude of the model's conversion gain less that of the model bench's own chain run at the same corner (extracted macro, enables held by tie cells). Model bench.
.. [15] Loop broken at the self-biased stage's input. Stability bench.
.. [16] Loop broken at the trimmed bleeds' gates. Stability bench.
.. [17] After start-up, no RF. Startup bench.
.. [18] Larger of the 4.77 GHz and 4.71 GHz products at the pair's gates against the IF tone, -14 dBm RF. Compress bench.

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
     - 2.734
     - 3.125
     - 2.384
   * - Ring source resistance (ohm)
     - 327.5
     - 345.9
     - 328.1
   * - Hold pole (MHz)
     - 161.7
     - 139.2
     - 179.2
   * - Coupling into the IF amplifier (dB)
     - -0.03548
     - -0.03829
     - -0.03574
   * - IF amplifier gain into its load (dB)
     - 7.527
     - 8.129
     - 7.256
   * - Model conversion gain (dB)
     - 10.23
     - 11.22
     - 9.604
   * - Chain conversion gain, own run (dB)
     - 10.24
     - 11.22
     - 9.589
   * - a1, XP-XN to IF
     - 2.38
     - 2.563
     - 2.301
   * - a3 (1/V^2)
     - -2.57
     - -5.444
     - -1.918
   * - Input P1dB, model (dBm)
     - -4.429
     - -7.754
     - -2.955
   * - Bias time constant after FAST (ns)
     - 6.678
     - 5.554
     - 6.708
   * - IF amplitude with FAST high, share of final
     - 0.5007
     - 0.4974
     - 0.3499
   * - LO leakage, drawn core alone, no mismatch (dB)
     - 65.76
     - 65.88
     - 66.36
   * - Output noise at 30 MHz (nV/sqrt(Hz))
     - 15.18
     - 14.14
     - 16.39
   * - Noise share of the IF pair (%)
     - 14.38
     - 13.76
     - 14.48
   * - Noise share of the PMOS bleeds (%)
     - 25.36
     - 28.67
     - 21.78
   * - Noise share of the rppd resistors (%)
     - 23.69
     - 19.18
     - 29.62
   * - Noise share of the rhigh sense resistors (%)
     - 0.1222
     - 0.08543
     - 0.1749


Curves
------

.. figure:: compression.png

   Conversion gain against available RF power. Points from the compress bench (extracted macro), lines
   from the model's polynomial through the front end, at each corner.

.. figure:: wakeup.png

   Conversion gain against time after PD release, wakeup bench (extracted macro), released just after
   a CLK edge (solid) and just before one (dashed). Dotted lines are the model's wake-up time for a
   release just after a CLK edge.

.. figure:: corners.png

   Conversion gain and P1dB from the compress bench at the sign-off corners (extracted macro) and at the
   crossings of the supply, temperature and process ranges (schematic).

.. figure:: layout.png

   mixer_core as drawn (82.4 x 48.6 um): the quad in common centroid, lo_final and lo_coupling on the
   quad's axis, and the gate-bias replica with its decoupling capacitor beside the quad.

.. figure:: layout_macro.png

   makring_analog as drawn (120.3 x 182.3 um): lo_buffer at the top, mixer_core, and if_amp with its
   four MIM plates at the bottom, all on one axis, with the supply straps and the control columns on
   the right.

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

I/Q mode
--------

makring_iq gives I and Q at 30 MHz from one RF pair with a 4.74 GHz LO at LO2P and LO2N, 0 dBm
available in total from 50 ohm per side. Its other ports are those of makring, with IFIP, IFIN,
IFQP and IFQN in place of IFP and IFN, each pair loaded as IFP and IFN. Every figure is on the
schematic; the I/Q mode is not drawn.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 14 6 6

   * - Parameter
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Note
   * - Conversion gain, each path
     - 11.1
     - 11.5
     - 11.5
     - >= 6
     - dB
     - [I1]_
   * - Q leads I at the IF
     - 90
     - 90
     - 90
     - 70 to 110
     - deg
     - [I2]_
   * - Image rejection
     - 27
     - 43.3
     - 60.7
     - >= 30 (not met)
     - dB
     - [I3]_
   * - Input 1 dB compression, each path
     - -11.3
     - -8.67
     - -8.14
     - >= -14
     - dBm
     - [I4]_
   * - LO leakage at RF, below LO
     - 47.9
     - 54.3
     - 59.6
     - >= 35
     - dB
     - [I5]_
   * - Gate pulse crossing below VB
     - -222
     - -183
     - -123
     - >= 0 (not met)
     - mV
     - [I6]_
   * - Active power
     - 
     - 4.72
     - 
     - <= 4.8 at tt
     - mW
     - [I7]_
   * - Power-down current
     - 
     - 
     - 1.84
     - <= 2 at ff_hot
     - uA
     - [I8]_
   * - Wake-up time
     - 125
     - 129
     - 129
     - <= 200
     - ns
     - [I9]_
   * - Wake-up time, release before a CLK edge
     - 
     - 
     - 125
     - <= 200 at ss_cold
     - ns
     - [I10]_
   * - Divider, lowest LO divided
     - 3.5
     - 3.5
     - 3.5
     - <= 4.0
     - GHz
     - [I11]_
   * - Divider, highest LO divided
     - 6
     - 6
     - 6
     - >= 6.0
     - GHz
     - [I12]_
   * - LO path start-up after EN
     - 34.2
     - 41
     - 45.3
     - <= 200
     - ns
     - [I13]_
   * - lo_level first stage phase margin
     - 96.1
     - 96.1
     - 97.9
     - >= 60
     - deg
     - [I14]_

.. [I1] The lower of the I and Q paths. RF -40 dBm available above the LO, LO 4.74 GHz and 0 dBm available, each IF pair loaded by 5 kohm differential and 0.5 pF per side, sequencer as the kit's cells. iq_chain bench, corners tt (typ), ss_cold and ff_hot.
.. [I2] RF above the LO. iq_chain bench.
.. [I3] From the I/Q amplitude ratio and phase error at 30 MHz, tt, ten fixed mismatch seeds: min is the worst seed, typ the median. Quadrature part of the iq_compress bench. Not met at the worst seed: see the pending list and the design failures. Without mismatch the iq_chain bench gives 76.1 / 66.9 / 66.7 dB at tt / ss_cold / ff_hot.
.. [I4] The lower of the two paths, RF stepped -40, -14, -9 and -4 dBm. iq_compress bench at the three corners, and over ten fixed mismatch seeds at ss_cold (-11.26 to -7.65 dBm).
.. [I5] 2.37 GHz and 4.74 GHz lines into both 50 ohm RF terminations against the 0 dBm LO, RF source at zero, tt, ten fixed mismatch seeds: min is the worst seed, typ the median. iq_lo bench.
.. [I6] VB less the level where adjacent gate pulses cross, worst handover. Not met at any corner: see the pending list and the design failures. iq_lo bench.
.. [I7] Supply power while converting, the 10 uA bias current counted at VDD. iq_chain bench.
.. [I8] PD high, IBIAS off, LO and CLK running. iq_powerdown bench at ff_hot.
.. [I9] PD release to both paths' gain within 1 dB of final, release just after a CLK edge, IBIAS on throughout. iq_chain bench.
.. [I10] As above with PD released just before a CLK edge and IBIAS switched on at release, at ss_cold, where the bias takes longest. iq_chain bench with early = 1.
.. [I11] Lowest of 3.5, 4.0, 4.74, 6.0 and 6.5 GHz divided by two with the 0 dBm LO, each copy loaded by lo_level, lo_pulse and 40 fF a pulse. iq_divider bench.
.. [I12] As above. iq_divider bench.
.. [I13] EN to the divider dividing for good and lo_level's bias within 2 %. iq_startup bench.
.. [I14] Loop broken at the self-biased NMOS gate. iq_stability bench.

This section is generated by ``scripts/datasheet.py iq`` from the run folders of one whole
``signoff run`` of ``signoff/makring_iq.toml`` (signoff 1.6c, verdict
OPEN, ended 2026-12-25).
