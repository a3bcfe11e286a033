Recorded runs
=============

These runs sit outside the rows of the sign-off configuration, or print figures beside its rows that a
design question needs. Where a section names a bench at CORNER, the figures were read from that bench's
run folders (build/signoff/purtone/spec/BENCH/CORNER) in the `signoff run` of `.ci/run` on a clean clone
of commit 824f2c9, the circuit repaired for the slow hot corner (ss_hot), on 8 cores with the machine to
itself. Whole-circuit benches in that run simulate the extracted core (pair, tail and bank, capacitance
only) with the other blocks as schematics. The tables of the sections on start-up, mismatch, reference
step, code step and fine step are typed from those run folders by ``scripts/records_tables.py``. Sections
marked "earlier circuit" were recorded on an earlier circuit and were not rerun; each says which, and
what it held then.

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
     - 1.192
     - 3.72
     - 2.94
     - 57.2
     - 81.8
     - 0.613
     - 0.705
     - 4.73
   * - tt, 8
     - 1.128
     - 1.130
     - 3.66
     - 4.52
     - 48.1
     - 87.8
     - 0.644
     - 0.712
     - 6.42
   * - tt, 15
     - 1.089
     - 1.088
     - 6.33
     - 5.40
     - 55.7
     - 92.3
     - 0.644
     - 0.732
     - 7.38
   * - ss_cold, 0
     - 0.815
     - 0.800
     - 3.00
     - 2.83
     - 39.1
     - 71.7
     - 0.607
     - 0.678
     - 4.34
   * - ss_cold, 8
     - 0.758
     - 0.747
     - 3.79
     - 4.40
     - 14.4
     - 73.3
     - 0.632
     - 0.685
     - 6.04
   * - ss_cold, 15
     - 0.731
     - 0.717
     - 4.90
     - 5.32
     - 15.2
     - 79.9
     - 0.640
     - 0.700
     - 7.07
   * - ss_hot, 0
     - 1.064
     - 1.064
     - 2.56
     - 3.41
     - 30.5
     - 99.6
     - 0.620
     - 0.650
     - 5.06
   * - ss_hot, 8
     - 0.986
     - 0.987
     - 3.95
     - 5.60
     - 41.0
     - 71.4
     - 0.629
     - 0.629
     - 7.47
   * - ss_hot, 15
     - 0.942
     - 0.942
     - 5.42
     - 6.93
     - 43.6
     - 87.4
     - 0.623
     - 0.626
     - 8.95
   * - ff_hot, 0
     - 1.608
     - 1.605
     - 3.86
     - 3.28
     - 64.9
     - 89.5
     - 0.634
     - 0.751
     - 5.53
   * - ff_hot, 8
     - 1.527
     - 1.528
     - 4.45
     - 4.93
     - 63.4
     - 97.4
     - 0.653
     - 0.746
     - 7.27
   * - ff_hot, 15
     - 1.473
     - 1.472
     - 5.48
     - 5.93
     - 66.0
     - 98.0
     - 0.651
     - 0.766
     - 8.37

The highest peak after enable is 0.766 V (own row startup_peak, at most 0.8 V), at ff_hot, where the
amplifier winds the tail up most while the oscillation grows from noise. The slowest settling within 2%
is 99.6 ns, at ss_hot and code 0. The note on settling at the slow hot corner gives the causes of the
earlier 215 ns there and their fixes.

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
     - 0.583 to 0.614
     - 51.2 to 52.8
     - 51.1 to 57.8
     - 77.3 to 86.3
     - 0.660 to 0.704
   * - tt, 8
     - 0.611 to 0.651
     - 49.9 to 51.2
     - 18.2 to 51.8
     - 81.1 to 92.4
     - 0.673 to 0.712
   * - tt, 15
     - 0.614 to 0.650
     - 49.6 to 50.9
     - 15.3 to 53.0
     - 83.9 to 90.6
     - 0.671 to 0.719
   * - ss_cold, 0
     - 0.573 to 0.610
     - 50.6 to 52.8
     - 13.1 to 47.4
     - 62.2 to 78.3
     - 0.633 to 0.723
   * - ss_cold, 8
     - 0.598 to 0.635
     - 49.3 to 51.2
     - 12.5 to 41.0
     - 63.2 to 78.7
     - 0.640 to 0.719
   * - ss_cold, 15
     - 0.605 to 0.643
     - 49.1 to 50.7
     - 12.4 to 41.8
     - 52.1 to 80.0
     - 0.641 to 0.724
   * - ss_hot, 0
     - 0.586 to 0.623
     - 50.1 to 53.2
     - 22.2 to 38.7
     - 87.2 to 105.2
     - 0.607 to 0.651
   * - ss_hot, 8
     - 0.593 to 0.629
     - 49.6 to 51.9
     - 31.6 to 53.4
     - 52.6 to 92.9
     - 0.594 to 0.630
   * - ss_hot, 15
     - 0.593 to 0.628
     - 49.5 to 51.4
     - 34.8 to 58.6
     - 74.5 to 103.3
     - 0.596 to 0.632
   * - ff_hot, 0
     - 0.604 to 0.635
     - 50.2 to 51.9
     - 63.9 to 67.1
     - 87.6 to 94.7
     - 0.703 to 0.750
   * - ff_hot, 8
     - 0.618 to 0.653
     - 49.2 to 50.7
     - 49.8 to 62.7
     - 92.1 to 98.9
     - 0.703 to 0.739
   * - ff_hot, 15
     - 0.618 to 0.654
     - 49.0 to 50.3
     - 52.8 to 64.2
     - 95.1 to 98.2
     - 0.709 to 0.754

The amplitude with mismatch is 0.573 to 0.654 V, and the aim of 0.55 to 0.65 V is missed only by the
highest sample at ff_hot, which reads 0.654 V.

Noise source scaling
--------------------

Earlier circuit: recorded before the spread-spectrum blocks and the start-up repairs, not rerun.

The trrandom current that stands in for device noise was scaled by 0.1 and by 10 at code 15 and ss_cold,
with the extracted core.
``signoff sim signoff/purtone.toml startup --corner ss_cold --samples 0 --at code=15 --at noise_scale=0.1,10``.

.. list-table::
   :header-rows: 1

   * - Scale
     - Settling (ns)
     - Amplitude (V)
   * - 0.1
     - 59.06
     - 0.617
   * - 1 (startup at ss_cold, code 15)
     - 59.07
     - 0.617
   * - 10
     - 59.67
     - 0.617

The settling time moves by 0.6 ns over a factor of 100 in the source, a few growth time constants of
the start-up, so the figure does not depend on the stand-in.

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
120 ns and falls back at 230 ns. At ss_hot and code 15, where the loop is slowest, the envelope has not
quite settled within the 110 ns after each step, and the overshoot figure there counts part of the
remaining approach.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - 20 mV rise
     - 20 mV fall
   * - tt, 0
     - 3.50
     - 1.34
   * - tt, 15
     - 4.08
     - 1.50
   * - ss_cold, 0
     - 4.10
     - 2.97
   * - ss_cold, 15
     - 3.09
     - 1.44
   * - ss_hot, 0
     - 1.94
     - 3.94
   * - ss_hot, 15
     - 7.50
     - 9.51
   * - ff_hot, 0
     - 5.42
     - 3.61
   * - ff_hot, 15
     - 1.69
     - 0.63

Code step
---------

The codestep bench at CORNER steps all four trim bits at once from code 7 to 8 at 130 ns and back at
230 ns. The lowest amplitude leaves the 0.5 to 0.7 V window for a few nanoseconds after the 7 to 8 step at
ss_hot, and the highest within 2 ns of it at ss_cold (own rows codestep_amp_min and codestep_amp_max, on
the pending list). The cause and the attempts are in the note on the amplitude dip at a code step.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ss_hot
     - ff_hot
   * - frequency at code 7, before (GHz)
     - 1.863
     - 1.845
     - 2.049
   * - frequency at code 8 (GHz)
     - 1.823
     - 1.807
     - 2.010
   * - frequency at code 7, after (GHz)
     - 1.859
     - 1.842
     - 2.047
   * - fastest tank cycle after 7 to 8 (GHz)
     - 2.182
     - 2.080
     - 2.219
   * - amplitude before (V)
     - 0.633
     - 0.622
     - 0.666
   * - lowest amplitude after 7 to 8 (V)
     - 0.5040
     - 0.4748
     - 0.5197
   * - lowest amplitude after 8 to 7 (V)
     - 0.5284
     - 0.5453
     - 0.5486
   * - highest amplitude after the steps (V)
     - 0.7184
     - 0.6873
     - 0.6955
   * - CLK cycles per tank cycle through the steps
     - 1.000
     - 1.000
     - 1.000

Fine step
---------

The finestep bench at CORNER steps the fine code one unit each 50 ns at coarse code 8, from 15 to 30 in
one run and from 30 to 15 in another, after 110 ns of start-up. The rows at ss_hot come from
``signoff sim signoff/purtone.toml finestep --corner ss_hot`` on the same circuit, with the bench's
earlier start-up of 150 ns.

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
     - 1.7791
     - 1.7359
     - 0.638
     - 0.6263
     - 0.6423
     - 1.0000
   * - ss_cold, 30 to 15
     - 1.7360
     - 1.7791
     - 0.643
     - 0.6274
     - 0.6465
     - 1.0000
   * - ff_hot, 15 to 30
     - 1.9651
     - 1.9224
     - 0.669
     - 0.6361
     - 0.6814
     - 1.0000
   * - ff_hot, 30 to 15
     - 1.9226
     - 1.9649
     - 0.664
     - 0.6398
     - 0.6767
     - 1.0000
   * - ss_hot, 15 to 30
     - 1.7626
     - 1.7199
     - 0.627
     - 0.6187
     - 0.6375
     - 1.0000
   * - ss_hot, 30 to 15
     - 1.7198
     - 1.7627
     - 0.628
     - 0.6248
     - 0.6362
     - 1.0000

Squarer at the highest frequency and lowest amplitude
-----------------------------------------------------

The squarer_start bench at CORNER drives 2.46 GHz at 0.25 V peak on each tank node. CLK toggles rail to
rail on every cycle from 4.9 ns after EN at tt, 6.5 ns at ss_cold, 7.7 ns at ss_hot and 4.1 ns at ff_hot.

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
     - -122.2
     - 4.50
     - 4.45
     - 1.915
   * - ss_cold
     - -123.6
     - 4.41
     - 4.35
     - 1.826
   * - ss_hot
     - -121.1
     - 5.53
     - 5.48
     - 1.809
   * - ff_hot
     - -120.7
     - 4.90
     - 4.86
     - 2.011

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

Earlier circuit for the rest of this section: the comparison below was recorded on the bank before its
precharge devices and the fine bank, and was not rerun.

The sweep bench at CORNER gives the extracted figures. The schematic figures come from
``signoff sim signoff/purtone.toml sweep --corner CORNER --schematic`` on the same circuits.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0, schematic (GHz)
     - Code 0, extracted (GHz)
     - Code 15, schematic (GHz)
     - Code 15, extracted (GHz)
   * - tt
     - 2.459
     - 2.299 (-6.5%)
     - 1.763
     - 1.709 (-3.0%)
   * - ss_cold
     - 2.342
     - 2.203 (-5.9%)
     - 1.670
     - 1.625 (-2.7%)
   * - ff_hot
     - 2.584
     - 2.400 (-7.1%)
     - 1.865
     - 1.800 (-3.5%)

The fixed MIMs were cut from 22.8 um to 21 um after the first extracted sweep put code 0 at 2.057 GHz at
ss_cold. Magic's sky130 rules count the metal4 to metal3 overlap (84 aF/um2 and its edges) across each
MIM on top of the device, 12.6 fF on a unit MIM and about 460 fF in the whole bank. With those
capacitors taken out of a copy of the extracted bank (22.8 um fixed MIMs), the tank bench moved code 0 by
about 2% and code 15 by about 2% less than the extracted netlist does. The rows therefore judge a
slightly pessimistic code 0 and a slightly optimistic code 15. The schematic has no wiring at all, so its
1.865 GHz at code 15 and ff_hot is an upper bound on the drawn core, and it stays under 1.9 GHz.

Crossings
---------

Earlier circuit: recorded before the spread-spectrum blocks and the start-up repairs, not rerun.

``make crossings`` runs every block bench, then the startup bench at codes 0 and 15, at the corners of
``signoff/crossings/purtone.toml``. Pair, tail and bank are extracted in every bench that holds them.
The columns are ss at 125 C and 1.62 V (A), the same with the passives low (B), ff at -40 C and 1.62 V
(C), the same with the passives high (D), ff at 125 C and 1.62 V (E), and the same with the passives high
(F).

.. list-table::
   :header-rows: 1

   * - Figure
     - A
     - B
     - C
     - D
     - E
     - F
   * - bank unit Q, switch on (own row at least 20)
     - 14.5
     - 18.9
     - 45.9
     - 35.3
     - 21.2
     - 16.3
   * - off unit capacitance, % (own row at most 8)
     - 6.9
     - 8.3
     - 7.3
     - 6.1
     - 7.3
     - 6.1
   * - tank resistance at code 15, ohm (own row at least 150)
     - 143
     - 170
     - 225
     - 198
     - 174
     - 147
   * - tail current at VCTRL = 0.3 V, mA
     - 10.1
     - 10.1
     - 13.0
     - 13.0
     - 12.7
     - 12.7
   * - pair gm at 3.32 mA, mS
     - 21.0
     - 21.0
     - 31.5
     - 31.5
     - 20.4
     - 20.4
   * - detector balance, V
     - 0.602
     - 0.613
     - 0.610
     - 0.599
     - 0.613
     - 0.601
   * - detector hold time constant, ns
     - 3.94
     - 2.98
     - 2.27
     - 2.96
     - 2.97
     - 3.74
   * - amplifier gain, dB
     - 64.4
     - 65.2
     - 65.7
     - 64.8
     - 63.8
     - 62.9
   * - amplifier phase margin, deg
     - 91.9
     - 88.8
     - 92.2
     - 94.7
     - 89.5
     - 92.4
   * - squarer start-up, ns
     - 7.7
     - 4.5
     - 3.3
     - 5.7
     - 4.5
     - 7.3
   * - squarer duty at 2.46 GHz, %
     - 50.3
     - 50.4
     - 51.0
     - 50.9
     - 48.9
     - 48.9
   * - amplitude at code 0 / 15, V
     - 0.617 / 0.566
     - 0.625 / 0.626
     - 0.613 / 0.636
     - 0.605 / 0.622
     - 0.631 / 0.635
     - 0.633 / 0.591
   * - settling at code 0 / 15, ns
     - 82.0 / 135.9
     - 63.7 / 98.3
     - 63.7 / 31.2
     - 90.6 / 12.8
     - 90.3 / 48.0
     - 113.1 / 104.1
   * - duty at code 0 / 15, %
     - 50.6 / 50.6
     - 51.2 / 50.5
     - 51.7 / 50.6
     - 51.3 / 50.5
     - 50.3 / 50.0
     - 50.1 / 50.1
   * - frequency at code 0 / 15, GHz
     - 2.169 / 1.606
     - 2.373 / 1.799
     - 2.415 / 1.814
     - 2.201 / 1.618
     - 2.382 / 1.794
     - 2.173 / 1.602

The whole circuit holds amplitude, settling, duty and the clock at every crossing, and codes 0 and 15
stay inside their frequency limits. The bank's own rows miss at A, B and F: the switch loses drive at
125 C and 1.62 V, and the off capacitance rises with the passives low. The note on bank switch loss
records three switches tried, and the case stands in ``signoff/pending``. The coil's Q rows are held at
27 C only, and its Q is 8.6 to 9.3 at 125 C and 10.4 to 10.8 at -40 C from the metal's temperature
coefficient.

Model sweep
-----------

Earlier circuit: recorded before the spread-spectrum blocks and the start-up repairs, not rerun.

``make model-sweep`` runs the ``model_sweep`` bench of ``signoff/modelsweep/purtone.toml`` at tt, ss and
ff (each with its own passive corner), at -40, 27 and 125 C and 1.8 V. At each corner it runs the tank
bench at all 16 codes and the detector at each code's frequency, fits the model, runs it at every code,
and steps VREF by 20 mV up at 250 ns and back down at 400 ns at codes 0 and 15. The tables are typed by
``scripts/model_sweep_table.py`` from that run, on the commit that added the saturation runs to the
model, with the core extracted. Every figure below is the model's.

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
     - 0.636
     - 0.638
     - 0.643
     - 0.632
     - 0.636
     - 0.644
     - 0.638
     - 0.642
     - 0.645
   * - 1
     - 0.635
     - 0.638
     - 0.644
     - 0.632
     - 0.636
     - 0.644
     - 0.638
     - 0.642
     - 0.646
   * - 2
     - 0.636
     - 0.639
     - 0.644
     - 0.632
     - 0.636
     - 0.644
     - 0.638
     - 0.642
     - 0.646
   * - 3
     - 0.636
     - 0.639
     - 0.644
     - 0.632
     - 0.636
     - 0.643
     - 0.638
     - 0.642
     - 0.646
   * - 4
     - 0.636
     - 0.639
     - 0.644
     - 0.632
     - 0.636
     - 0.642
     - 0.638
     - 0.642
     - 0.646
   * - 5
     - 0.636
     - 0.639
     - 0.644
     - 0.632
     - 0.636
     - 0.641
     - 0.638
     - 0.642
     - 0.646
   * - 6
     - 0.636
     - 0.639
     - 0.643
     - 0.632
     - 0.636
     - 0.639
     - 0.638
     - 0.642
     - 0.646
   * - 7
     - 0.636
     - 0.639
     - 0.643
     - 0.632
     - 0.636
     - 0.637
     - 0.638
     - 0.642
     - 0.646
   * - 8
     - 0.636
     - 0.639
     - 0.642
     - 0.632
     - 0.635
     - 0.635
     - 0.638
     - 0.642
     - 0.646
   * - 9
     - 0.636
     - 0.639
     - 0.642
     - 0.632
     - 0.635
     - 0.634
     - 0.638
     - 0.642
     - 0.646
   * - 10
     - 0.636
     - 0.639
     - 0.641
     - 0.632
     - 0.635
     - 0.632
     - 0.638
     - 0.642
     - 0.646
   * - 11
     - 0.636
     - 0.639
     - 0.640
     - 0.632
     - 0.635
     - 0.630
     - 0.638
     - 0.642
     - 0.646
   * - 12
     - 0.636
     - 0.639
     - 0.640
     - 0.632
     - 0.634
     - 0.627
     - 0.638
     - 0.642
     - 0.646
   * - 13
     - 0.636
     - 0.639
     - 0.639
     - 0.632
     - 0.634
     - 0.625
     - 0.638
     - 0.642
     - 0.646
   * - 14
     - 0.636
     - 0.639
     - 0.638
     - 0.632
     - 0.633
     - 0.623
     - 0.638
     - 0.642
     - 0.645
   * - 15
     - 0.636
     - 0.638
     - 0.637
     - 0.632
     - 0.633
     - 0.621
     - 0.638
     - 0.642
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
     - 61.1
     - 80.5
     - 105.6
     - 71.7
     - 92.0
     - 113.6
     - 50.0
     - 66.8
     - 92.3
   * - 1
     - 61.4
     - 80.0
     - 103.1
     - 71.2
     - 90.0
     - 107.8
     - 50.4
     - 67.0
     - 91.5
   * - 2
     - 61.2
     - 79.0
     - 99.7
     - 70.2
     - 87.2
     - 100.4
     - 50.6
     - 66.8
     - 90.2
   * - 3
     - 61.0
     - 77.8
     - 95.9
     - 68.8
     - 84.0
     - 91.9
     - 50.8
     - 66.5
     - 88.6
   * - 4
     - 60.5
     - 76.1
     - 90.8
     - 67.0
     - 79.5
     - 80.0
     - 50.8
     - 66.0
     - 86.3
   * - 5
     - 59.7
     - 74.0
     - 85.0
     - 64.8
     - 74.5
     - 65.7
     - 50.8
     - 65.4
     - 83.9
   * - 6
     - 59.0
     - 71.8
     - 78.5
     - 62.1
     - 68.7
     - 47.7
     - 50.7
     - 64.7
     - 81.2
   * - 7
     - 58.0
     - 69.2
     - 70.6
     - 59.1
     - 61.6
     - 22.2
     - 50.5
     - 63.6
     - 78.0
   * - 8
     - 56.6
     - 65.8
     - 60.6
     - 55.4
     - 52.6
     - 9.6
     - 50.2
     - 62.5
     - 74.0
   * - 9
     - 55.5
     - 62.8
     - 50.5
     - 52.0
     - 43.9
     - 10.3
     - 50.0
     - 61.5
     - 70.2
   * - 10
     - 54.2
     - 59.4
     - 37.9
     - 48.0
     - 33.0
     - 11.2
     - 49.8
     - 60.2
     - 65.7
   * - 11
     - 53.0
     - 55.8
     - 23.1
     - 44.0
     - 9.1
     - 12.1
     - 49.4
     - 59.0
     - 61.1
   * - 12
     - 51.6
     - 51.8
     - 9.7
     - 39.4
     - 9.6
     - 13.2
     - 49.1
     - 57.6
     - 56.0
   * - 13
     - 50.0
     - 47.3
     - 10.2
     - 34.0
     - 10.1
     - 14.6
     - 48.7
     - 56.2
     - 50.0
   * - 14
     - 48.5
     - 42.3
     - 10.8
     - 28.0
     - 10.7
     - 16.6
     - 48.4
     - 54.5
     - 43.5
   * - 15
     - 46.6
     - 36.8
     - 11.4
     - 9.5
     - 11.3
     - 21.3
     - 48.0
     - 52.9
     - 36.0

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
     - 81.0
     - 82.6
     - 0.4
     - 0.3
     - 1.1
     - 1.0
   * - tt_27
     - 82.7
     - 84.3
     - 1.1
     - 1.1
     - 2.3
     - 2.2
   * - tt_125
     - 84.1
     - 85.8
     - 2.6
     - 2.5
     - 4.2
     - 4.3
   * - ss_m40
     - 81.9
     - 83.8
     - 0.8
     - 0.8
     - 2.0
     - 1.9
   * - ss_27
     - 83.4
     - 85.2
     - 1.8
     - 1.8
     - 3.5
     - 3.5
   * - ss_125
     - 84.8
     - 86.6
     - 3.7
     - 3.4
     - 5.3
     - 6.1
   * - ff_m40
     - 79.7
     - 81.2
     - 0.1
     - 0.1
     - 0.4
     - 0.4
   * - ff_27
     - 81.4
     - 83.1
     - 0.5
     - 0.5
     - 1.2
     - 1.2
   * - ff_125
     - 82.9
     - 84.7
     - 1.6
     - 1.5
     - 3.0
     - 2.9

The model settles at 0.621 to 0.646 V over every code and corner, and within 113.6 ns of enable. Its
loop margin is 79.7 to 86.6 deg, lowest at ff and -40 C, where the loop crosses highest (6.0 MHz at
code 0). The model's overshoot after a reference step is 0.1 to 6.1%. At tt and 27 C it is 1.1% for the
rise and the fall at code 0 and 2.3% at code 15, where the transistors' refstep bench gives 4.4 and 3.3%
at code 0 and 3.1 and 3.4% at code 15, so the model reads low on overshoot. At the CI corners and code
0 its settling after enable is 0.81 to 1.01 times the transistors', and its settled amplitude reads 0.1
to 4.7% above theirs (the ``model`` bench).

Frequency warp of the sweep
---------------------------

The trapezoidal rule runs a simulated tank slow by about (wh)^2/12 for a time step h, and the sweep bench
limits its step to 20 ps. ``make sweep-warp`` reruns the sweep at tt with a 5 ps limit and types each
code's frequency from both runs with ``scripts/sweep_warp.py``. The table below is that output for the
circuit of this record, from ``signoff sim signoff/purtone.toml sweep --corner tt`` with and without
``--at tstep=5e-12``, on the extracted core, run while the sweep still started its codes after 130 ns
rather than the 80 ns of CI; CI's sweep at tt reads each code within 0.23% of the 20 ps column.

.. list-table::
   :header-rows: 1

   * - Code
     - CI step (GHz)
     - Fine step (GHz)
     - Difference (%)
   * - 0
     - 2.2816
     - 2.2959
     - -0.624
   * - 1
     - 2.2248
     - 2.2377
     - -0.575
   * - 2
     - 2.1700
     - 2.1818
     - -0.539
   * - 3
     - 2.1230
     - 2.1340
     - -0.513
   * - 4
     - 2.0771
     - 2.0825
     - -0.260
   * - 5
     - 2.0341
     - 2.0391
     - -0.248
   * - 6
     - 1.9940
     - 1.9986
     - -0.231
   * - 7
     - 1.9568
     - 1.9612
     - -0.226
   * - 8
     - 1.9163
     - 1.9208
     - -0.235
   * - 9
     - 1.8825
     - 1.8868
     - -0.223
   * - 10
     - 1.8490
     - 1.8530
     - -0.217
   * - 11
     - 1.8168
     - 1.8232
     - -0.347
   * - 12
     - 1.7870
     - 1.7934
     - -0.354
   * - 13
     - 1.7592
     - 1.7652
     - -0.340
   * - 14
     - 1.7330
     - 1.7388
     - -0.332
   * - 15
     - 1.7084
     - 1.7140
     - -0.324

Smallest drop: 24.59 MHz at the CI step, 24.80 MHz at the fine step; the drops differ by -5.54 to +2.30 MHz.

At the 20 ps step the sweep reads 0.2 to 0.6% low, most at code 0, where the tank is fastest. The rows
f_code0 and f_code15 are therefore about 0.6% conservative at code 0 and 0.3% optimistic at code 15, and
the smallest drop moves by 0.2 MHz. A single drop from one code to the next reads up to 5.5 MHz low or
2.3 MHz high, because the step pattern moves between dwells, so figures finer than a coarse step come
from the small-signal finesweep bench instead.

Step limit of the start-up benches
----------------------------------

Earlier circuit: recorded before the spread-spectrum blocks and the start-up repairs, not rerun.

The startup and refstep decks limit the step to 20 ps. A copy of the startup run at tt and code 8 with
the extracted core was run by plain ngspice at a 10 ps limit with the trapezoidal and the gear method,
and at 20 ps. Against 10 ps trapezoidal, the 20 ps run moved the amplitude by -0.2%, the duty by -0.07
points and the frequency by -0.35%, and took 52 s against 108 s. Gear at 10 ps moved the frequency by
-0.2%. The sweep and codestep decks keep 10 ps for their frequency figures.

Wall times
----------

One ngspice thread a run. The whole of ``.ci/run`` on a clean clone of commit 824f2c9 took 23 min 37 s on 8
cores with the machine to itself (load under 1 when it started): the purtone configuration's spec check
took 1170 s and its faults 184 s, and the three drawn cells, the measurement and model tests and the
package installs took the rest. The table gives each bench's runs in that spec check as
``scripts/ci_budget.py`` reads them from the run folders: each run is one core from its deck or command
file to the last file it left. The same check on commit 9d95a00, before the model's sources were made
cheaper and the longest benches' rows moved first, took 1499 s for 11357 core-seconds, and the whole of
``.ci/run`` 30 min 14 s. Its startup runs, whose decks are the same in both, took 5361 core-seconds
against 4230 here, so a good part of the difference is the machine's own variation from run to run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Core-seconds
     - Longest run (s)
   * - startup
     - 108
     - 4230
     - 53
   * - finestep
     - 4
     - 1136
     - 295
   * - model
     - 4
     - 823
     - 223
   * - refstep
     - 8
     - 769
     - 105
   * - sweep
     - 4
     - 719
     - 194
   * - model_loop
     - 4
     - 358
     - 92
   * - pnoise
     - 4
     - 274
     - 78
   * - codestep
     - 3
     - 262
     - 92
   * - prescaler
     - 4
     - 174
     - 45
   * - clkmon
     - 4
     - 119
     - 32
   * - ea_offset
     - 128
     - 87
     - 1
   * - squarer_start
     - 4
     - 85
     - 22
   * - ea_loop
     - 4
     - 50
     - 14
   * - squarer_duty
     - 4
     - 46
     - 12
   * - finesweep
     - 4
     - 43
     - 19
   * - detector
     - 4
     - 25
     - 6
   * - tank
     - 8
     - 9
     - 1
   * - tailiv
     - 4
     - 9
     - 3
   * - ea_ac
     - 4
     - 4
     - 1
   * - fineunit
     - 4
     - 3
     - 1
   * - bankunit
     - 4
     - 1
     - 0
   * - coilq
     - 1
     - 0
     - 0
   * - all
     - 320
     - 9227
     - 295
