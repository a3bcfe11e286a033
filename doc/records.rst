Recorded runs
=============

These runs sit outside the rows of the sign-off configuration, or repeat one of its rows at a single
operating point that a design question needs. Every figure comes from the schematic with estimated wire
loads, from the command given beside it, run from the project's root on the first cut of the whole
circuit.

Start-up and the VCTRL preset
-----------------------------

The preset holds VCTRL near its operating point while EN is low, and the tail starts from the preset
current when EN rises. The figures are from
``signoff sim signoff/purtone.toml startup --corner CORNER --samples 0`` (codes 0, 8 and 15).

.. list-table::
   :header-rows: 1

   * - Corner, code
     - VCTRL before EN (V)
     - VCTRL at EN + 20 ns (V)
     - Tail at EN + 20 ns (mA)
     - Settling (ns)
     - Settled amplitude (V)
   * - tt, 15
     - 0.978
     - 0.954
     - 5.76
     - 48.4
     - 0.600
   * - tt, 8
     - 0.978
     - 0.955
     - 5.16
     - 82.4
     - 0.598
   * - tt, 0
     - 0.978
     - 0.957
     - 6.11
     - 98.5
     - 0.589
   * - ss_cold, 0
     - 0.655
     - 0.669
     - 2.58
     - 79.0
     - 0.570
   * - ff_hot, 0
     - 1.327
     - 1.261
     - 6.61
     - 107.6
     - 0.623

VCTRL moves by less than 70 mV in the first 20 ns, so no slew from a rail enters the settling time. The
remaining settling is the loop's own response from the preset current, which is above the settled current
at most codes, and the amplitude overshoots the window once before it settles (``doc/startup_tt.png``,
made by ``make sim``).

Noise source scaling
--------------------

The trrandom current that stands in for device noise was scaled by 0.1 and by 10 at code 15 and ss_cold.
``signoff sim signoff/purtone.toml startup --corner ss_cold --samples 0 --at code=15 --at noise_scale=S``.

.. list-table::
   :header-rows: 1

   * - Scale
     - Settling (ns)
     - Amplitude (V)
   * - 0.1
     - 28.28
     - 0.5740
   * - 1
     - 28.55
     - 0.5739
   * - 10
     - 28.53
     - 0.5739

The settling time moves by 0.3 ns over a factor of 100 in the source, which is a few growth time
constants of the start-up, so the figure does not depend on the stand-in.

Detector hold time constant
---------------------------

``signoff sim signoff/purtone.toml detector --corner CORNER`` steps the amplitude down by 20% and prints
the time to 63% of the fall. It is 3.49 ns at tt, 3.74 ns at ss_cold and 3.46 ns at ff_hot, so the hold
pole stays above 40 MHz, more than four times the highest loop crossover that the plan allows. The fall
is set by the 40 uA sink at about 22 mV/ns and is a slew rather than an exponential.

Reference step at code 0 and ss_cold
------------------------------------

``signoff sim signoff/purtone.toml refstep --corner ss_cold --at code=0`` gives 1.77% overshoot for the
20 mV rise and 1.75% for the fall, where the loop gain is highest. At code 15 and ss_cold the figures are
3.38% and 4.31%, the largest of the three corners.

Squarer at the highest frequency and lowest amplitude
-----------------------------------------------------

``signoff sim signoff/purtone.toml squarer_start --corner CORNER`` drives 2.46 GHz at 0.25 V peak on each
tank node. CLK toggles rail to rail on every cycle from 4.9 ns after EN at tt, 6.5 ns at ss_cold and
4.1 ns at ff_hot.

Phase noise estimate
--------------------

``signoff sim signoff/purtone.toml pnoise --corner CORNER`` at code 8. The estimate is from .noise with the
loop opened at the settled VCTRL and uses the tail current of the settled run, which the deck prints
beside the current at the forced operating point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Estimate at 1 MHz (dBc/Hz)
     - Tail, settled run (mA)
     - Tail, .noise bias (mA)
     - Tank frequency (GHz)
   * - tt
     - -122.1
     - 4.23
     - 4.19
     - 1.922
   * - ss_cold
     - -123.4
     - 4.07
     - 4.02
     - 1.822
   * - ff_hot
     - -120.7
     - 4.76
     - 4.73
     - 2.032

Wall times
----------

One ngspice thread a run, on this machine.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated time
     - Wall time
   * - one startup run, tt, code 8
     - 250 ns
     - 35 s
   * - one sweep run, tt
     - 790 ns
     - 2 min 27 s
   * - one refstep run, tt, code 0
     - 550 ns
     - 1 min 45 s
   * - the whole of ``.ci/run`` on a clean clone, 8 cores
     - 
     - CI_WALL_TIME
