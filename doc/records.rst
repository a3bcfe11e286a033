Recorded runs
=============

These runs sit outside the rows of the sign-off configuration, or print figures beside its rows that a
design question needs. Where a section names a bench at CORNER, the figures were read from that bench's
run folders (build/signoff/purtone/spec/BENCH/CORNER) in the `signoff run` of `.ci/run` on a clean clone
of the commit that added the layout pictures. Whole-circuit benches in that run simulate the extracted
core (pair, tail and bank, capacitance only) with the other blocks as schematics. The other commands were
run from the project's root on the same circuits, and each section says which netlist they used.

Start-up and the VCTRL preset
-----------------------------

The preset holds VCTRL near its operating point while EN is low, and the tail starts from the preset
current when EN rises. The figures are from the startup bench at CORNER, codes 0, 8 and 15.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - VCTRL before EN (V)
     - VCTRL at EN + 20 ns (V)
     - Tail at EN + 20 ns (mA)
     - Settling (ns)
     - Settled amplitude (V)
     - Supply (mA)
   * - tt, 0
     - 0.978
     - 0.958
     - 6.61
     - 98.2
     - 0.615
     - 4.31
   * - tt, 8
     - 0.978
     - 0.956
     - 5.84
     - 74.8
     - 0.629
     - 5.82
   * - tt, 15
     - 0.978
     - 0.954
     - 4.44
     - 35.1
     - 0.633
     - 6.78
   * - ss_cold, 0
     - 0.655
     - 0.670
     - 4.31
     - 76.1
     - 0.605
     - 3.95
   * - ss_cold, 15
     - 0.655
     - 0.665
     - 3.06
     - 59.1
     - 0.617
     - 6.40
   * - ff_hot, 0
     - 1.327
     - 1.261
     - 6.61
     - 113.4
     - 0.631
     - 5.01
   * - ff_hot, 15
     - 1.327
     - 1.256
     - 6.26
     - 80.9
     - 0.645
     - 7.76

VCTRL moves by less than 75 mV in the first 20 ns, so no slew from a rail enters the settling time.
Within the first nanosecond it falls by 30 to 37 mV (ea_loop, first_move_mv), which the note on the
VCTRL kick at enable explains. The pair's gm row uses 3.32 mA of tail, the settled code-0 tail current
at ff_hot (2.86 mA at ss_cold, 2.99 mA at tt) in startup runs (itail_end_ma) on the schematic of the
first whole circuit, before the pair was widened and VREF moved.

Mismatch
--------

The startup bench at CORNER with 8 seeds at each corner and code (72 runs).

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Amplitude (V)
     - Duty (%)
     - Settling (ns)
   * - tt, 0
     - 0.550 to 0.629
     - 50.8 to 52.3
     - 95.6 to 106.3
   * - tt, 8
     - 0.562 to 0.643
     - 50.3 to 51.7
     - 69.6 to 90.0
   * - tt, 15
     - 0.564 to 0.648
     - 49.9 to 51.4
     - 32.8 to 64.9
   * - ss_cold, 0
     - 0.533 to 0.622
     - 49.3 to 51.8
     - 72.7 to 90.7
   * - ss_cold, 8
     - 0.543 to 0.635
     - 49.0 to 50.9
     - 14.0 to 37.8
   * - ss_cold, 15
     - 0.543 to 0.635
     - 49.0 to 50.7
     - 24.1 to 70.0
   * - ff_hot, 0
     - 0.571 to 0.642
     - 50.4 to 51.8
     - 111.5 to 119.5
   * - ff_hot, 8
     - 0.579 to 0.653
     - 49.9 to 51.2
     - 96.5 to 111.2
   * - ff_hot, 15
     - 0.583 to 0.656
     - 49.6 to 50.7
     - 74.6 to 95.5

The amplitude spread is now set mostly by the error amplifier's input offset (sigma 12 mV over 16 seeds
at ss_cold in unity gain, about 35 mV of amplitude), as the note on follower matching describes. The
aim of 0.55 to 0.65 V is missed at ss_cold (0.533 V) and ff_hot (0.656 V). Larger units in the
amplifier's split tail and mirror load would cut it, and are not built yet.

Noise source scaling
--------------------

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

The detector bench at CORNER, with the bias block driving NBIAS. It steps the amplitude down by 20% and
prints the time to 63% of the fall: 2.97 ns at tt, 3.44 ns at ss_cold and 2.96 ns at ff_hot, so the hold
pole stays above 40 MHz. The balance point is 0.608 V at tt, 0.601 V at ss_cold and 0.612 V at ff_hot,
with VREF at 1.343 V in the bench.

Reference step
--------------

The refstep bench at CORNER, codes 0 and 15 (overshoot in % of the amplitude step).

.. list-table::
   :header-rows: 1

   * - Corner, code
     - 20 mV rise
     - 20 mV fall
   * - tt, 0
     - 4.44
     - 3.29
   * - tt, 15
     - 3.14
     - 3.44
   * - ss_cold, 0
     - 3.86
     - 5.23
   * - ss_cold, 15
     - 4.19
     - 5.33
   * - ff_hot, 0
     - 4.14
     - 3.32
   * - ff_hot, 15
     - 4.15
     - 5.18

Code step
---------

The codestep bench at CORNER steps all four trim bits at once from code 7 to 8 at 200 ns and back at
300 ns. The lowest amplitude leaves the 0.5 to 0.7 V window for a few nanoseconds after each 7 to 8
step. The cause is in the note on the amplitude dip at a code step.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold
     - ff_hot
   * - frequency at code 7, before (GHz)
     - 1.868
     - 2.055
   * - frequency at code 8 (GHz)
     - 1.828
     - 2.013
   * - frequency at code 7, after (GHz)
     - 1.864
     - 2.050
   * - fastest tank cycle after 7 to 8 (GHz)
     - 2.148
     - 2.322
   * - amplitude before (V)
     - 0.617
     - 0.649
   * - lowest amplitude after 7 to 8 (V)
     - 0.454
     - 0.481
   * - lowest amplitude after 8 to 7 (V)
     - 0.544
     - 0.537
   * - highest amplitude after the steps (V)
     - 0.702
     - 0.674
   * - CLK cycles per tank cycle through the steps
     - 1.000
     - 1.000

Squarer at the highest frequency and lowest amplitude
-----------------------------------------------------

The squarer_start bench at CORNER drives 2.46 GHz at 0.25 V peak on each tank node. CLK toggles rail to
rail on every cycle from 4.9 ns after EN at tt, 6.5 ns at ss_cold and 4.1 ns at ff_hot.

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
     - 4.31
     - 4.27
     - 1.920
   * - ss_cold
     - -123.4
     - 4.20
     - 4.15
     - 1.831
   * - ff_hot
     - -120.7
     - 4.74
     - 4.70
     - 2.016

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
     - 2032
     - 300
   * - bank
     - 19925
     - 1255
   * - core
     - 22546
     - 1706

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

Step limit of the start-up benches
----------------------------------

The startup and refstep decks limit the step to 20 ps. A copy of the startup run at tt and code 8 with
the extracted core was run by plain ngspice at a 10 ps limit with the trapezoidal and the gear method,
and at 20 ps. Against 10 ps trapezoidal, the 20 ps run moved the amplitude by -0.2%, the duty by -0.07
points and the frequency by -0.35%, and took 52 s against 108 s. Gear at 10 ps moved the frequency by
-0.2%. The sweep and codestep decks keep 10 ps for their frequency figures.

Wall times
----------

One ngspice thread a run. The whole of ``.ci/run`` on a clean clone took 20 min 33 s on 8 cores (81
startup, 3 sweep, 6 refstep, 2 codestep and 3 pnoise runs, the block benches, the faults, and the three
cells' DRC, LVS and extraction). Single runs with the extracted core, timed with ``time signoff sim`` while
other runs shared the machine: startup at code 8 about 1 min at the 20 ps limit (2 min 25 s at 10 ps),
sweep about 7 min, codestep 1 min 23 s on the schematic. The ``model`` bench takes about 5 min at one
corner (its block decks, the model, and three start-up runs in turn), ``model_loop`` about 2 min, and
``make model-sweep`` about 25 min on three cores.
