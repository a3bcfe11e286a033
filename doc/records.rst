Recorded runs
=============

These runs sit outside the rows of the sign-off configuration, or print figures beside its rows that a
design question needs. Where a section names a bench at CORNER, the figures were read from that bench's
run folders (build/signoff/purtone/spec/BENCH/CORNER) in the `signoff run` of `.ci/run` on a clean clone
of commit 11dfed0, the circuit with the swing detector, the bias sense and the prescaler's late reset, on 8 cores with the machine to
itself. Whole-circuit benches in that run simulate the extracted core (pair, tail and bank, capacitance
only) with the other blocks as schematics. The tables of the sections on start-up, mismatch, reference
step, code step and fine step are typed from those run folders by ``scripts/records_tables.py``. Every
other section names its own run: on this circuit (commit 09060e4 has the same one), or on the circuit of
commit a6b4634, which lacks only the prescaler's late reset and the whole-circuit decks' start of the
operating point.

Start-up and the VCTRL preset
-----------------------------

The preset holds VCTRL near its operating point while EN is low, and the tail starts from the preset
current when EN rises. The preset sink follows the trim code, and the preset's two control units sit at
the control units' drain voltage, so the tail starts at 0.7 to 0.95 of the current that each code settles
at. The amplifier's Miller capacitor and mirror are held at their operating voltages while EN is low, so
VCTRL keeps its preset through enable, and the loop raises the rest. The tail at EN + 20 ns is an instant
reading of the current through the tail strap, which carries the tank's second harmonic once the tank
oscillates. The figures are from the startup bench at CORNER, codes 0, 8 and 15.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - VCTRL before EN (V)
     - VCTRL at EN + 20 ns (V)
     - Tail at EN + 20 ns (mA)
     - Tail settled (mA)
     - Settling, 10% (ns)
     - Settling, 2% (ns)
     - Settled amplitude (V)
     - Highest peak (V)
     - Supply (mA)
   * - tt, 0
     - 1.195
     - 1.201
     - 3.41
     - 2.94
     - 60.0
     - 86.3
     - 0.612
     - 0.698
     - 4.83
   * - tt, 8
     - 1.128
     - 1.138
     - 4.81
     - 4.51
     - 49.6
     - 92.2
     - 0.641
     - 0.706
     - 6.49
   * - tt, 15
     - 1.089
     - 1.099
     - 4.38
     - 5.42
     - 46.5
     - 89.9
     - 0.645
     - 0.711
     - 7.50
   * - ss_cold, 0
     - 0.815
     - 0.804
     - 1.79
     - 2.85
     - 16.7
     - 71.0
     - 0.608
     - 0.661
     - 4.45
   * - ss_cold, 8
     - 0.758
     - 0.752
     - 4.21
     - 4.42
     - 16.4
     - 73.4
     - 0.633
     - 0.666
     - 6.16
   * - ss_cold, 15
     - 0.730
     - 0.721
     - 5.50
     - 5.33
     - 16.2
     - 75.7
     - 0.640
     - 0.676
     - 7.16
   * - ss_hot, 0
     - 1.064
     - 1.076
     - 2.29
     - 3.41
     - 34.7
     - 97.0
     - 0.619
     - 0.641
     - 5.16
   * - ss_hot, 8
     - 0.986
     - 1.000
     - 3.53
     - 5.62
     - 45.4
     - 78.3
     - 0.630
     - 0.630
     - 7.58
   * - ss_hot, 15
     - 0.942
     - 0.954
     - 4.77
     - 6.93
     - 48.9
     - 96.1
     - 0.622
     - 0.626
     - 9.04
   * - ff_hot, 0
     - 1.608
     - 1.616
     - 3.60
     - 3.29
     - 69.2
     - 94.3
     - 0.633
     - 0.746
     - 5.64
   * - ff_hot, 8
     - 1.527
     - 1.535
     - 4.91
     - 4.92
     - 68.9
     - 101.0
     - 0.650
     - 0.754
     - 7.36
   * - ff_hot, 15
     - 1.473
     - 1.481
     - 6.16
     - 5.95
     - 69.2
     - 100.4
     - 0.653
     - 0.763
     - 8.50

The highest peak after enable is 0.763 V (own row startup_peak, at most 0.8 V), at ff_hot, where the
amplifier winds the tail up most while the oscillation grows from noise. The slowest settling within 2%
is 101.0 ns, at ff_hot and code 8. The note on settling at the slow hot corner gives the causes of an
earlier 215 ns at ss_hot and their fixes.

Mismatch
--------

The startup bench at CORNER with 8 seeds at each corner and code (96 runs).

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Amplitude (V)
     - Duty (%)
     - Settling, 10% (ns)
     - Settling, 2% (ns)
     - Highest peak (V)
   * - tt, 0
     - 0.582 to 0.618
     - 51.5 to 53.2
     - 52.5 to 58.4
     - 81.0 to 86.9
     - 0.649 to 0.694
   * - tt, 8
     - 0.608 to 0.647
     - 50.1 to 51.5
     - 20.0 to 51.9
     - 86.9 to 96.9
     - 0.665 to 0.702
   * - tt, 15
     - 0.615 to 0.650
     - 49.9 to 51.1
     - 17.1 to 48.7
     - 83.6 to 91.7
     - 0.663 to 0.703
   * - ss_cold, 0
     - 0.573 to 0.611
     - 50.8 to 53.5
     - 15.0 to 43.4
     - 62.2 to 75.5
     - 0.623 to 0.711
   * - ss_cold, 8
     - 0.597 to 0.637
     - 49.4 to 51.6
     - 14.5 to 41.6
     - 25.7 to 76.8
     - 0.632 to 0.718
   * - ss_cold, 15
     - 0.605 to 0.643
     - 49.2 to 51.1
     - 14.7 to 40.8
     - 29.0 to 80.0
     - 0.636 to 0.722
   * - ss_hot, 0
     - 0.587 to 0.621
     - 50.5 to 53.8
     - 26.1 to 41.1
     - 80.7 to 102.5
     - 0.608 to 0.651
   * - ss_hot, 8
     - 0.589 to 0.634
     - 49.8 to 52.2
     - 35.5 to 54.3
     - 59.0 to 91.9
     - 0.590 to 0.635
   * - ss_hot, 15
     - 0.591 to 0.627
     - 49.8 to 51.7
     - 37.9 to 57.1
     - 73.4 to 99.9
     - 0.593 to 0.630
   * - ff_hot, 0
     - 0.604 to 0.637
     - 50.7 to 52.0
     - 64.5 to 70.2
     - 90.1 to 95.9
     - 0.695 to 0.736
   * - ff_hot, 8
     - 0.621 to 0.655
     - 49.6 to 50.8
     - 50.6 to 66.1
     - 92.4 to 102.3
     - 0.689 to 0.733
   * - ff_hot, 15
     - 0.620 to 0.656
     - 49.4 to 50.4
     - 53.1 to 64.9
     - 94.4 to 101.7
     - 0.697 to 0.742

The amplitude with mismatch is 0.573 to 0.656 V, and the aim of 0.55 to 0.65 V is missed only by the
highest samples at ff_hot, up to 0.656 V.

Noise source scaling
--------------------

The trrandom current that stands in for device noise was scaled by 0.1 and by 10 at code 15 and ss_cold,
with the extracted core, on the circuit of commit a6b4634.
``signoff sim signoff/purtone.toml startup --corner ss_cold --samples 0 --at code=15 --at noise_scale=0.1,10``.

.. list-table::
   :header-rows: 1

   * - Scale
     - Settling (ns)
     - Amplitude (V)
   * - 0.1
     - 16.97
     - 0.641
   * - 1 (startup at ss_cold, code 15)
     - 16.29
     - 0.642
   * - 10
     - 16.55
     - 0.641

The settling time moves by 0.7 ns over a factor of 100 in the source, so the figure does not depend on
the stand-in.

Detector
--------

The detector bench at CORNER, with the bias block driving NBIAS, at a 10 ps step (at 5 ps its figures
move by under 0.1%). It steps the amplitude down by 20% and prints the time to 63% of the fall: 2.99 ns at
tt, 3.22 ns at ss_cold, 3.95 ns at ss_hot and 2.97 ns at ff_hot, so the hold pole stays above 40 MHz. The
balance point is 0.610 V at tt, 0.605 V at ss_cold, 0.603 V at ss_hot and 0.614 V at ff_hot, with VREF at
1.343 V in the bench.

Reference step
--------------

The refstep bench at CORNER, codes 0 and 15 (overshoot in % of the amplitude step). VREF rises 20 mV at
135 ns and falls back at 245 ns. At ss_hot and code 15, where the loop is slowest, the envelope has not
quite settled within the 110 ns after each step, and the overshoot figure there counts part of the
remaining approach. The steps came at 120 and 230 ns until the swing at ff_hot and code 15 was found
still moving by 2.0% before the first step (note on the reference step's lead).

.. list-table::
   :header-rows: 1

   * - Corner, code
     - 20 mV rise
     - 20 mV fall
   * - tt, 0
     - 2.68
     - 3.51
   * - tt, 15
     - 0.49
     - 3.09
   * - ss_cold, 0
     - 2.87
     - 5.49
   * - ss_cold, 15
     - 1.74
     - 5.15
   * - ss_hot, 0
     - 3.08
     - 4.43
   * - ss_hot, 15
     - 7.19
     - 8.63
   * - ff_hot, 0
     - 7.41
     - 3.48
   * - ff_hot, 15
     - 1.54
     - 3.62

Code step
---------

The codestep bench at CORNER steps all four trim bits at once from code 7 to 8 at 130 ns and back at
230 ns. The lowest amplitude leaves the 0.5 to 0.7 V window for a few nanoseconds after the 7 to 8 step at
ss_hot and ss_cold (own row codestep_amp_min, on the pending list), and the highest, within 2 ns of it,
stays under 0.7 V at 0.696 V (own row codestep_amp_max). The cause and the attempts are in the note on the
amplitude dip at a code step.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_hot
     - ff_hot
   * - frequency at code 7, before (GHz)
     - 1.860
     - 1.843
     - 2.046
   * - frequency at code 8 (GHz)
     - 1.821
     - 1.805
     - 2.007
   * - frequency at code 7, after (GHz)
     - 1.856
     - 1.840
     - 2.044
   * - fastest tank cycle after 7 to 8 (GHz)
     - 2.150
     - 2.105
     - 2.218
   * - amplitude before (V)
     - 0.632
     - 0.621
     - 0.659
   * - lowest amplitude after 7 to 8 (V)
     - 0.4809
     - 0.4765
     - 0.5131
   * - lowest amplitude after 8 to 7 (V)
     - 0.5187
     - 0.4981
     - 0.5765
   * - highest amplitude after the steps (V)
     - 0.6888
     - 0.6964
     - 0.6802
   * - CLK cycles per tank cycle through the steps
     - 1.000
     - 1.000
     - 1.000

Fine step
---------

The finestep bench at CORNER steps the fine code one unit each 50 ns at coarse code 8, from 15 to 30 in
one run and from 30 to 15 in another, after 110 ns of start-up. The rows at ss_hot come from
``signoff sim signoff/purtone.toml finestep --corner ss_hot --samples 0 --at down=0,1`` on the same
circuit.

.. list-table::
   :header-rows: 1

   * - Corner, fine code
     - Frequency at the start (GHz)
     - Frequency at the end (GHz)
     - Amplitude before (V)
     - Lowest amplitude (V)
     - Highest amplitude (V)
     - CLK cycles per tank cycle
   * - ss_cold, 15 to 30
     - 1.7769
     - 1.7339
     - 0.636
     - 0.6249
     - 0.6397
     - 1.0000
   * - ss_cold, 30 to 15
     - 1.7339
     - 1.7769
     - 0.639
     - 0.6273
     - 0.6431
     - 1.0000
   * - ss_hot, 15 to 30
     - 1.7604
     - 1.7180
     - 0.618
     - 0.6124
     - 0.6360
     - 1.0000
   * - ss_hot, 30 to 15
     - 1.7177
     - 1.7606
     - 0.614
     - 0.6058
     - 0.6406
     - 1.0000
   * - ff_hot, 15 to 30
     - 1.9625
     - 1.9199
     - 0.672
     - 0.6379
     - 0.6860
     - 1.0000
   * - ff_hot, 30 to 15
     - 1.9201
     - 1.9624
     - 0.669
     - 0.6388
     - 0.6840
     - 1.0000

Squarer at the highest frequency and lowest amplitude
-----------------------------------------------------

The squarer_start bench at CORNER drives 2.46 GHz at 0.25 V peak on each tank node. CLK toggles rail to
rail on every cycle from 4.9 ns after EN at tt, 6.5 ns at ss_cold, 7.7 ns at ss_hot and 4.1 ns at ff_hot.
The bench ties the squarer's clock gate to EN; in the whole circuit the swing detector releases it later.

Phase noise estimate
--------------------

The pnoise bench at CORNER, code 8. The estimate is from .noise with the loop opened at the settled VCTRL
and uses the tail current of the settled run, which the deck prints beside the current at the forced
operating point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Estimate at 1 MHz (dBc/Hz)
     - Tail, settled run (mA)
     - Tail, .noise bias (mA)
     - Tank frequency (GHz)
   * - tt
     - -122.3
     - 4.51
     - 4.46
     - 1.913
   * - ss_cold
     - -123.6
     - 4.42
     - 4.36
     - 1.823
   * - ss_hot
     - -121.1
     - 5.53
     - 5.47
     - 1.806
   * - ff_hot
     - -120.8
     - 4.91
     - 4.88
     - 2.008

Extracted core
--------------

Each cell's area and wiring capacitance come from its own configuration in the same CI run
(build/signoff/CELL/report.json).

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Wiring capacitance (fF)
   * - pair
     - 589
     - 151
   * - tail
     - 2279
     - 398
   * - bank
     - 20655
     - 1586
   * - core
     - 23523
     - 2135

The sweep bench at CORNER gives the extracted figures. The schematic figures come from
``signoff sim signoff/purtone.toml sweep --corner CORNER --schematic`` on the circuit of commit a6b4634.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0, schematic (GHz)
     - Code 0, extracted (GHz)
     - Code 15, schematic (GHz)
     - Code 15, extracted (GHz)
   * - tt
     - 2.442
     - 2.277 (-6.7%)
     - 1.759
     - 1.707 (-3.0%)
   * - ss_cold
     - 2.326
     - 2.182 (-6.2%)
     - 1.667
     - 1.622 (-2.7%)
   * - ff_hot
     - 2.564
     - 2.376 (-7.3%)
     - 1.860
     - 1.797 (-3.4%)

Magic's sky130 rules count the metal4 to metal3 overlap (84 aF/um2 and its edges) across each MIM on top
of the device, about 460 fF in the whole bank, so the rows judge a slightly pessimistic code 0 and a
slightly optimistic code 15 (note on the bank's extracted centre). The schematic has no wiring at all, so
its 1.860 GHz at code 15 and ff_hot is an upper bound on the drawn core, and it stays under 1.9 GHz.

Crossings
---------

``make crossings`` runs every block bench, then the startup bench at codes 0 and 15, at the crossings of
``signoff/crossings/purtone.toml``, on the circuit of commit a6b4634: ss at 125 C and 1.62 V with the
passives low (with them high it is the CI corner ss_hot), ff at -40 C and 1.62 V, and ff at 125 C and
1.62 V, each with its process's own passive corner and with the opposite one. Pair, tail and bank are
extracted in every bench that holds them. The startup runs were repeated after the decks gained the
operating point's start with the internal enable low, which one of them needed (note on a false operating
point with the internal enable halfway); the table holds the repeated runs.
The table is typed by ``scripts/crossings_tables.py`` from the run folders.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_cold_1v62
     - ff_cold_1v62_passives_high
     - ff_hot_1v62
     - ff_hot_1v62_passives_high
     - ss_hot_1v62_passives_low
   * - bank unit Q, switch on (own row at least 20)
     - 46.1
     - 35.6
     - 21.4
     - 16.5
     - 19.1
   * - off unit capacitance, % (own row at most 8)
     - 7.8
     - 6.5
     - 7.9
     - 6.6
     - 8.9
   * - tank resistance at code 15, ohm (own row at least 150)
     - 220
     - 195
     - 172
     - 146
     - 168
   * - tail current at VCTRL = 0.3 V, mA
     - 19.8
     - 19.8
     - 15.1
     - 15.1
     - 12.4
   * - detector balance, V
     - 0.613
     - 0.601
     - 0.615
     - 0.604
     - 0.615
   * - detector hold time constant, ns
     - 2.43
     - 2.98
     - 2.98
     - 3.76
     - 3.01
   * - amplifier gain, dB
     - 68.4
     - 68.1
     - 64.9
     - 64.5
     - 67.4
   * - amplifier phase margin, deg
     - 81.6
     - 88.0
     - 78.0
     - 84.8
     - 77.1
   * - squarer start-up, ns
     - 3.3
     - 6.1
     - 4.5
     - 7.3
     - 4.9
   * - squarer duty at 2.46 GHz, %
     - 51.2
     - 51.1
     - 49.1
     - 49.1
     - 50.6
   * - clock monitor trip after the last edge, ns
     - 86.5
     - 110.6
     - 85.1
     - 108.6
     - 92.6
   * - clock monitor NOCLK after IBIAS is removed, ns
     - 5.7
     - 9.3
     - 5.7
     - 8.6
     - 6.2
   * - swing detector release, V
     - 0.314
     - 0.296
     - 0.403
     - 0.378
     - 0.418
   * - swing detector hold at 10 mV/ns, V
     - 0.192
     - 0.170
     - 0.294
     - 0.267
     - 0.298
   * - amplitude at code 0 / 15, V
     - 0.621 / 0.650
     - 0.607 / 0.637
     - 0.635 / 0.658
     - 0.626 / 0.632
     - 0.641 / 0.650
   * - settling at code 0 / 15, ns
     - 54.6 / 45.6
     - 26.4 / 18.1
     - 31.9 / 28.4
     - 37.5 / 41.4
     - 74.8 / 30.3
   * - duty at code 0 / 15, %
     - 52.9 / 50.7
     - 52.2 / 50.5
     - 51.1 / 49.9
     - 50.9 / 50.0
     - 52.8 / 50.4
   * - frequency at code 0 / 15, GHz
     - 2.402 / 1.816
     - 2.196 / 1.621
     - 2.370 / 1.796
     - 2.168 / 1.605
     - 2.356 / 1.800

The whole circuit holds amplitude, settling, duty and the clock at every crossing, and codes 0 and 15
stay inside their frequency limits. The bank's own rows miss at ff, 125 C and 1.62 V with the passives
high (unit Q 16.5, tank resistance 146 ohm) and at ss, 125 C and 1.62 V with the passives low (unit Q
19.1, off capacitance 8.9%): the switch loses drive at 125 C and 1.62 V, and the off capacitance rises
with the passives low. The note on bank switch loss records three switches tried, and the case stands in
``signoff/pending``. The coil's Q rows are held at 27 C only, and its Q is 8.6 to 9.3 at 125 C and 10.4 to
10.8 at -40 C from the metal's temperature coefficient.

Lost bias and stopped tank
--------------------------

``make crossings`` also runs the biasloss bench (code 8) and the tankstop bench (codes 0 and 8) at the four
CI corners and the five crossings, the swing bench with 8 mismatch samples at the four CI corners, and the
tankstop bench with 8 mismatch samples at ss_cold, code 8. The biasloss and tankstop runs and the
tankstop mismatch were made on commit 09060e4, whose prescaler waits for an edge in flight before its reset
(note on a partial CLKDIV pulse where the hold met a rising output); the swing runs on the circuit of
commit a6b4634, whose swing detector is the same. The tables are typed by
``scripts/crossings_tables.py``.

The lost bias at code 8: IBIAS to zero at 120 ns with EN high, and IBIAS missing from the start.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lost: highest swing (V)
     - Lost: NOCLK after the loss (ns)
     - Lost: CLK pulses after NOCLK
     - Missing: highest swing (V)
     - Missing: NOCLK (ns)
     - Missing: CLK pulses after NOCLK
   * - ff_cold_1v62
     - 0.676
     - 11.2
     - 0
     - 0.000
     - 0.0
     - 0
   * - ff_cold_1v62_passives_high
     - 0.713
     - 10.8
     - 0
     - 0.000
     - 0.0
     - 0
   * - ff_hot
     - 0.659
     - 7.2
     - 0
     - 0.000
     - 0.0
     - 0
   * - ff_hot_1v62
     - 0.680
     - 8.3
     - 0
     - 0.000
     - 0.0
     - 0
   * - ff_hot_1v62_passives_high
     - 0.685
     - 11.6
     - 0
     - 0.000
     - 0.0
     - 0
   * - ss_cold
     - 0.727
     - 17.3
     - 0
     - 0.000
     - 0.0
     - 0
   * - ss_hot
     - 0.673
     - 13.1
     - 0
     - 0.000
     - 0.0
     - 0
   * - ss_hot_1v62_passives_low
     - 0.661
     - 9.4
     - 0
     - 0.000
     - 0.0
     - 0
   * - tt
     - 0.676
     - 8.7
     - 0
     - 0.000
     - 0.0
     - 0

The stopped tank: VREF stepped to VBD at 120 ns with EN high and back at 330 ns.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Swing under 0.1 V after the step (ns)
     - NOCLK after that (ns)
     - Partial CLKDIV pulses
     - Partial CLK pulses
     - CLKDIV pulses under 0.1 V
     - CLK pulses under 0.1 V
     - NOCLK fall after VREF returns (ns)
   * - ff_cold_1v62, 0
     - 36.4
     - 79.8
     - 0
     - 0
     - 0
     - 0
     - 75.1
   * - ff_cold_1v62, 8
     - 43.2
     - 76.6
     - 0
     - 0
     - 0
     - 0
     - 77.3
   * - ff_cold_1v62_passives_high, 0
     - 60.6
     - 93.6
     - 0
     - 0
     - 0
     - 0
     - 73.1
   * - ff_cold_1v62_passives_high, 8
     - 71.9
     - 89.1
     - 0
     - 0
     - 0
     - 0
     - 74.8
   * - ff_hot, 0
     - 48.7
     - 76.5
     - 0
     - 0
     - 0
     - 0
     - 118.8
   * - ff_hot, 8
     - 54.9
     - 68.1
     - 0
     - 0
     - 0
     - 0
     - 121.4
   * - ff_hot_1v62, 0
     - 50.0
     - 66.1
     - 0
     - 0
     - 0
     - 0
     - 119.7
   * - ff_hot_1v62, 8
     - 57.9
     - 62.1
     - 0
     - 0
     - 0
     - 0
     - 121.4
   * - ff_hot_1v62_passives_high, 0
     - 75.7
     - 80.2
     - 0
     - 0
     - 0
     - 0
     - 120.3
   * - ff_hot_1v62_passives_high, 8
     - 89.6
     - 74.8
     - 0
     - 0
     - 0
     - 0
     - 119.9
   * - ss_cold, 0
     - 51.2
     - 100.5
     - 0
     - 0
     - 0
     - 0
     - 80.5
   * - ss_cold, 8
     - 63.5
     - 95.2
     - 0
     - 0
     - 0
     - 0
     - 82.6
   * - ss_hot, 0
     - 64.7
     - 92.6
     - 0
     - 0
     - 0
     - 0
     - 125.2
   * - ss_hot, 8
     - 81.6
     - 82.6
     - 0
     - 0
     - 0
     - 0
     - 126.1
   * - ss_hot_1v62_passives_low, 0
     - 43.3
     - 82.2
     - 0
     - 0
     - 0
     - 0
     - 128.6
   * - ss_hot_1v62_passives_low, 8
     - 52.1
     - 77.7
     - 0
     - 0
     - 0
     - 0
     - 127.4
   * - tt, 0
     - 48.0
     - 87.4
     - 0
     - 0
     - 0
     - 0
     - 96.4
   * - tt, 8
     - 58.5
     - 82.5
     - 0
     - 0
     - 0
     - 0
     - 96.0

The stopped tank at ss_cold and code 8 with mismatch.

.. list-table::
   :header-rows: 1

   * - Run
     - NOCLK after the swing is under 0.1 V (ns)
     - Partial CLKDIV pulses
     - Partial CLK pulses
   * - ss_cold_code_8.0_sample_1
     - 113.9
     - 0
     - 0
   * - ss_cold_code_8.0_sample_2
     - 85.7
     - 0
     - 0
   * - ss_cold_code_8.0_sample_3
     - 97.3
     - 0
     - 0
   * - ss_cold_code_8.0_sample_4
     - 84.9
     - 0
     - 0
   * - ss_cold_code_8.0_sample_5
     - 105.4
     - 0
     - 0
   * - ss_cold_code_8.0_sample_6
     - 119.6
     - 0
     - 0
   * - ss_cold_code_8.0_sample_7
     - 97.5
     - 0
     - 0
   * - ss_cold_code_8.0_sample_8
     - 104.9
     - 0
     - 0

The swing detector at each corner, nominal, from its block bench:

.. list-table::
   :header-rows: 1

   * - Corner
     - Release (V)
     - Hold (V)
     - Hold at 10 mV/ns (V)
     - Supply, running (uA)
   * - ff_hot
     - 0.405
     - 0.333
     - 0.296
     - 91.9
   * - ss_cold
     - 0.307
     - 0.212
     - 0.167
     - 80.9
   * - ss_hot
     - 0.392
     - 0.312
     - 0.271
     - 84.9
   * - tt
     - 0.345
     - 0.269
     - 0.229
     - 87.1
   * - ff_cold_1v62
     - 0.314
     - 0.233
     - 0.192
     - 82.4
   * - ff_cold_1v62_passives_high
     - 0.296
     - 0.212
     - 0.170
     - 82.4
   * - ff_hot_1v62
     - 0.403
     - 0.331
     - 0.294
     - 86.6
   * - ff_hot_1v62_passives_high
     - 0.378
     - 0.304
     - 0.267
     - 86.6
   * - ss_hot_1v62_passives_low
     - 0.418
     - 0.339
     - 0.298
     - 84.9

With mismatch:

.. list-table::
   :header-rows: 1

   * - Corner
     - Release (V)
     - Hold (V)
     - Hold at 10 mV/ns (V)
   * - ff_hot (8 samples)
     - 0.371 to 0.429
     - 0.296 to 0.358
     - 0.258 to 0.322
   * - ss_cold (8 samples)
     - 0.278 to 0.330
     - 0.176 to 0.236
     - 0.126 to 0.193
   * - ss_hot (8 samples)
     - 0.362 to 0.415
     - 0.278 to 0.335
     - 0.234 to 0.294
   * - tt (8 samples)
     - 0.313 to 0.368
     - 0.233 to 0.293
     - 0.190 to 0.254

After a lost bias the swing peaks at 0.659 to 0.727 V and NOCLK rises 7.2 to 17.3 ns after the loss at every
corner and crossing, and no CLK pulse follows NOCLK. With the tank stopped, NOCLK rises 62 to 101 ns
after the swing falls below 0.1 V, no partial pulse appears on CLK or CLKDIV at any corner, crossing or
mismatch sample, and NOCLK falls 73 to 129 ns after VREF returns. Before the prescaler's late reset, the
same runs gave one partial CLKDIV pulse, at ss, 125 C and 1.62 V with the passives low and code 0.

The release stays under its 0.45 V row with mismatch. The hold at 10 mV/ns falls below the 0.15 V of its
row in 3 of the 8 samples at ss_cold (lowest 0.126 V), which the row, held on the nominal circuit, does
not cover; the eight tankstop samples at ss_cold gave no partial pulse on CLK or CLKDIV.

Model sweep
-----------

``make model-sweep`` runs the ``model_sweep`` bench of ``signoff/modelsweep/purtone.toml`` at tt, ss and
ff (each with its own passive corner), at -40, 27 and 125 C and 1.8 V. At each corner it runs the tank
bench at all 16 codes and the detector at each code's frequency, fits the model, runs it at every code,
and steps VREF by 20 mV up at 250 ns and back down at 400 ns at codes 0 and 15. The tables are typed by
``scripts/model_sweep_table.py`` from that run, on the circuit of commit a6b4634, with the core
extracted. Every figure below is the model's.

.. list-table:: Settled amplitude (V)
   :header-rows: 1

   * - Code
     - tt_m40
     - tt_27
     - tt_125
     - ss_m40
     - ss_27
     - ss_125
     - ff_m40
     - ff_27
     - ff_125
   * - 0
     - 0.637
     - 0.639
     - 0.638
     - 0.633
     - 0.634
     - 0.633
     - 0.640
     - 0.644
     - 0.645
   * - 1
     - 0.637
     - 0.639
     - 0.638
     - 0.633
     - 0.634
     - 0.633
     - 0.640
     - 0.644
     - 0.645
   * - 2
     - 0.637
     - 0.639
     - 0.638
     - 0.633
     - 0.634
     - 0.633
     - 0.640
     - 0.644
     - 0.645
   * - 3
     - 0.637
     - 0.639
     - 0.638
     - 0.633
     - 0.634
     - 0.633
     - 0.640
     - 0.644
     - 0.645
   * - 4
     - 0.637
     - 0.639
     - 0.638
     - 0.633
     - 0.634
     - 0.633
     - 0.640
     - 0.644
     - 0.645
   * - 5
     - 0.637
     - 0.639
     - 0.638
     - 0.633
     - 0.634
     - 0.633
     - 0.640
     - 0.644
     - 0.645
   * - 6
     - 0.637
     - 0.639
     - 0.638
     - 0.633
     - 0.634
     - 0.633
     - 0.640
     - 0.644
     - 0.645
   * - 7
     - 0.637
     - 0.639
     - 0.638
     - 0.633
     - 0.634
     - 0.633
     - 0.640
     - 0.644
     - 0.645
   * - 8
     - 0.637
     - 0.639
     - 0.638
     - 0.633
     - 0.634
     - 0.633
     - 0.640
     - 0.644
     - 0.645
   * - 9
     - 0.637
     - 0.639
     - 0.638
     - 0.633
     - 0.634
     - 0.633
     - 0.640
     - 0.644
     - 0.645
   * - 10
     - 0.637
     - 0.639
     - 0.638
     - 0.633
     - 0.634
     - 0.633
     - 0.640
     - 0.644
     - 0.645
   * - 11
     - 0.637
     - 0.639
     - 0.638
     - 0.633
     - 0.634
     - 0.633
     - 0.640
     - 0.644
     - 0.645
   * - 12
     - 0.637
     - 0.639
     - 0.638
     - 0.633
     - 0.634
     - 0.633
     - 0.640
     - 0.644
     - 0.645
   * - 13
     - 0.637
     - 0.639
     - 0.638
     - 0.633
     - 0.634
     - 0.633
     - 0.640
     - 0.644
     - 0.645
   * - 14
     - 0.637
     - 0.639
     - 0.638
     - 0.633
     - 0.634
     - 0.633
     - 0.640
     - 0.644
     - 0.645
   * - 15
     - 0.637
     - 0.639
     - 0.638
     - 0.633
     - 0.634
     - 0.633
     - 0.640
     - 0.644
     - 0.645

.. list-table:: Settling after enable (ns)
   :header-rows: 1

   * - Code
     - tt_m40
     - tt_27
     - tt_125
     - ss_m40
     - ss_27
     - ss_125
     - ff_m40
     - ff_27
     - ff_125
   * - 0
     - 25.8
     - 31.2
     - 39.1
     - 26.6
     - 30.1
     - 34.9
     - 22.2
     - 27.6
     - 37.6
   * - 1
     - 26.1
     - 31.6
     - 39.0
     - 26.5
     - 29.2
     - 31.3
     - 22.5
     - 28.0
     - 38.2
   * - 2
     - 26.4
     - 31.5
     - 38.1
     - 25.7
     - 26.7
     - 11.8
     - 22.9
     - 28.2
     - 38.6
   * - 3
     - 26.7
     - 31.9
     - 38.2
     - 25.7
     - 25.9
     - 12.1
     - 23.1
     - 28.7
     - 39.2
   * - 4
     - 26.9
     - 31.9
     - 37.6
     - 25.3
     - 24.4
     - 12.2
     - 23.5
     - 28.9
     - 39.4
   * - 5
     - 27.3
     - 32.4
     - 37.7
     - 25.4
     - 23.4
     - 12.4
     - 23.8
     - 29.4
     - 40.1
   * - 6
     - 27.5
     - 32.4
     - 36.7
     - 24.4
     - 11.2
     - 13.0
     - 24.1
     - 29.7
     - 40.4
   * - 7
     - 27.9
     - 32.8
     - 36.9
     - 24.8
     - 11.2
     - 13.2
     - 24.4
     - 30.1
     - 41.1
   * - 8
     - 28.9
     - 34.9
     - 40.2
     - 29.1
     - 30.0
     - 11.8
     - 24.8
     - 31.0
     - 42.2
   * - 9
     - 29.4
     - 35.5
     - 41.0
     - 29.8
     - 30.7
     - 11.9
     - 25.1
     - 31.5
     - 43.0
   * - 10
     - 29.6
     - 35.9
     - 40.6
     - 29.9
     - 30.1
     - 12.3
     - 25.3
     - 31.9
     - 43.5
   * - 11
     - 30.1
     - 36.5
     - 41.7
     - 30.6
     - 31.0
     - 12.4
     - 25.6
     - 32.4
     - 44.5
   * - 12
     - 30.4
     - 37.0
     - 42.2
     - 31.0
     - 31.8
     - 12.4
     - 25.9
     - 32.7
     - 44.9
   * - 13
     - 30.9
     - 37.6
     - 43.1
     - 31.7
     - 32.6
     - 12.5
     - 26.1
     - 33.2
     - 45.8
   * - 14
     - 31.2
     - 38.0
     - 43.2
     - 31.9
     - 32.4
     - 12.8
     - 26.4
     - 33.5
     - 46.2
   * - 15
     - 31.6
     - 38.7
     - 44.0
     - 32.6
     - 33.4
     - 12.9
     - 26.6
     - 34.0
     - 47.2

.. list-table:: Loop margin and 20 mV reference steps
   :header-rows: 1

   * - Corner
     - Margin, code 0 (deg)
     - Margin, code 15 (deg)
     - Step up, code 0 (%)
     - Step down, code 0 (%)
     - Step up, code 15 (%)
     - Step down, code 15 (%)
   * - tt_m40
     - 68.3
     - 72.2
     - 0.0
     - 0.8
     - 0.0
     - 0.0
   * - tt_27
     - 72.5
     - 76.0
     - 0.0
     - 0.0
     - 0.0
     - 0.0
   * - tt_125
     - 75.4
     - 79.2
     - 0.1
     - 0.0
     - 0.5
     - 0.4
   * - ss_m40
     - 70.3
     - 73.8
     - 0.0
     - 0.3
     - 0.0
     - 0.0
   * - ss_27
     - 74.0
     - 77.6
     - 0.0
     - 0.0
     - 0.2
     - 0.1
   * - ss_125
     - 76.9
     - 80.9
     - 0.2
     - 0.1
     - 1.1
     - 1.1
   * - ff_m40
     - 66.9
     - 69.5
     - 0.1
     - 1.7
     - 0.0
     - 0.3
   * - ff_27
     - 70.5
     - 73.2
     - 0.0
     - 0.1
     - 0.0
     - 0.0
   * - ff_125
     - 73.2
     - 77.0
     - 0.0
     - 0.0
     - 0.1
     - 0.1

The model settles at 0.633 to 0.645 V over every code and corner, and within 47.2 ns of enable. Its
loop margin is 66.9 to 80.9 deg, lowest at ff and -40 C, where the loop crosses highest (12.9 MHz at
code 0). The model's overshoot after a reference step is at most 1.7%, against 0.5 to 8.6% for the
transistors' refstep bench at the CI corners, so the model reads low on overshoot. At the CI corners and
code 0 its settling after enable is 0.52 to 1.40 times the transistors', and its settled amplitude reads
1.8 to 4.4% above theirs (the ``model`` bench of CI).

Frequency warp of the sweep
---------------------------

The trapezoidal rule runs a simulated tank slow by about (wh)^2/12 for a time step h, and the sweep bench
limits its step to 20 ps. ``make sweep-warp`` reruns the sweep at tt with a 5 ps limit and types each
code's frequency from both runs with ``scripts/sweep_warp.py``. The table below is that output on the
circuit of commit a6b4634, from ``signoff sim signoff/purtone.toml sweep --corner tt`` with and without
``--at tstep=5e-12``, on the extracted core; its 20 ps column reads the same as CI's sweep at tt.

.. list-table::
   :header-rows: 1

   * - Code
     - CI step (GHz)
     - Fine step (GHz)
     - Difference (%)
   * - 0
     - 2.2769
     - 2.2915
     - -0.640
   * - 1
     - 2.2205
     - 2.2338
     - -0.594
   * - 2
     - 2.1662
     - 2.1779
     - -0.536
   * - 3
     - 2.1195
     - 2.1303
     - -0.507
   * - 4
     - 2.0693
     - 2.0793
     - -0.483
   * - 5
     - 2.0267
     - 2.0360
     - -0.458
   * - 6
     - 1.9910
     - 1.9957
     - -0.239
   * - 7
     - 1.9539
     - 1.9584
     - -0.229
   * - 8
     - 1.9137
     - 1.9180
     - -0.224
   * - 9
     - 1.8800
     - 1.8842
     - -0.220
   * - 10
     - 1.8467
     - 1.8505
     - -0.209
   * - 11
     - 1.8172
     - 1.8209
     - -0.200
   * - 12
     - 1.7876
     - 1.7913
     - -0.204
   * - 13
     - 1.7572
     - 1.7633
     - -0.347
   * - 14
     - 1.7311
     - 1.7369
     - -0.330
   * - 15
     - 1.7066
     - 1.7120
     - -0.319

Smallest drop: 24.56 MHz at the CI step, 24.84 MHz at the fine step; the drops differ by -4.54 to +2.46 MHz.

At the 20 ps step the sweep reads 0.2 to 0.64% low, most at code 0, where the tank is fastest. The rows
f_code0 and f_code15 are therefore about 0.6% conservative at code 0 and 0.3% optimistic at code 15, and
the smallest drop moves by 0.3 MHz. A single drop from one code to the next reads up to 4.5 MHz low or
2.5 MHz high, because the step pattern moves between dwells, so figures finer than a coarse step come
from the small-signal finesweep bench instead.

Step limit of the start-up benches
----------------------------------

The startup and refstep decks limit the step to 20 ps. The startup run at tt and code 8 was repeated at a
10 ps limit on the circuit of commit a6b4634
(``signoff sim signoff/purtone.toml startup --corner tt --samples 0 --at code=8 --at tstep=10e-12``,
extracted core). Against 10 ps, the 20 ps run of CI reads the amplitude 0.54% lower (0.6430 against
0.6465 V), the duty 0.14 points lower and the frequency 0.35% lower, and its 10% settling 2.9 ns shorter.
The 10 ps run took 521 s on a machine loaded with other runs, so its time is not compared. The trapezoidal
rule's frequency warp is in the section on the sweep; the sweep, codestep and finestep decks run at 20 ps
too. The gear method was not rerun on this circuit.

Wall times
----------

One ngspice thread a run. The whole of ``.ci/run`` on a clean clone of commit 4fcf8b1 took 23 min 48 s on 8
cores with the machine to itself (load under 1 when it started): the purtone configuration's spec check
took 1036 s and its faults 301 s, and the three drawn cells, the measurement, model, spectrum and
Verilator tests and the package installs took the rest. The table gives each bench's runs in that spec
check as ``scripts/ci_budget.py`` reads them from the run folders: each run is one core from its deck or
command file to the last file it left. The sscstep bench, the sequencer's RTL on the whole circuit for
750 ns at SSC 1, is the longest run (304 s at ff_hot). Before it joined CI, one sscstep run at ss_hot took
201 s of one core with five other runs on the machine. The tankstop runs, now with the sequencer and 40 ns
longer, took 277 core-seconds against 182 in the run of commit bb435d8, and the spectrum bench about 25.
The run of commit 3bd7032, whose system bench ran SSC 3 for 1950 ns (818 s of one core at ff_hot, ending
the spec check), took 29 min 31 s; commit bb435d8 took 24 min 25 s (spec check 1070 s, 7906
core-seconds), and the same decks took 11288 core-seconds and 28 min 8 s in the run of commit 11dfed0 on
another day, so a CI time is good to a few minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-seconds
     - Longest run (s)
   * - startup
     - 108
     - 2898
     - 44
   * - finestep
     - 4
     - 695
     - 191
   * - sweep
     - 4
     - 627
     - 162
   * - refstep
     - 8
     - 585
     - 84
   * - model
     - 4
     - 582
     - 152
   * - sscstep
     - 2
     - 491
     - 304
   * - model_loop
     - 4
     - 309
     - 79
   * - tankstop
     - 2
     - 277
     - 140
   * - biasloss
     - 4
     - 238
     - 62
   * - codestep
     - 3
     - 170
     - 59
   * - pnoise
     - 4
     - 141
     - 38
   * - prescaler
     - 4
     - 119
     - 31
   * - clkmon
     - 4
     - 105
     - 27
   * - flow
     - 1
     - 92
     - 92
   * - swing
     - 4
     - 57
     - 15
   * - squarer_start
     - 4
     - 54
     - 14
   * - ea_offset
     - 128
     - 47
     - 1
   * - squarer_duty
     - 4
     - 32
     - 8
   * - ea_loop
     - 4
     - 27
     - 8
   * - spectrum
     - 4
     - 25
     - 9
   * - finesweep
     - 4
     - 21
     - 10
   * - detector
     - 4
     - 16
     - 4
   * - tailiv
     - 4
     - 6
     - 2
   * - tank
     - 8
     - 4
     - 1
   * - logic
     - 1
     - 4
     - 4
   * - ea_ac
     - 4
     - 2
     - 1
   * - fineunit
     - 4
     - 2
     - 1
   * - bankunit
     - 4
     - 0
     - 0
   * - coilq
     - 1
     - 0
     - 0
   * - all
     - 338
     - 7627
     - 304
