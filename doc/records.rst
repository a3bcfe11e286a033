Recorded runs
=============

These runs sit outside the rows of the sign-off configuration, or print figures beside its rows that a
design question needs. Every figure comes from the schematic with estimated wire loads. Where a section
names a bench at CORNER, the figures were read from that bench's run folders in the `signoff run` of
`.ci/run` on a clean clone (build/signoff/purtone/spec/BENCH/CORNER). The other commands were run from
the project's root on the same circuits.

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
   * - tt, 15
     - 0.978
     - 0.954
     - 5.76
     - 47.5
     - 0.600
   * - tt, 8
     - 0.978
     - 0.955
     - 5.16
     - 82.1
     - 0.598
   * - tt, 0
     - 0.978
     - 0.958
     - 6.10
     - 98.5
     - 0.589
   * - ss_cold, 15
     - 0.655
     - 0.665
     - 3.24
     - 28.6
     - 0.574
   * - ss_cold, 0
     - 0.655
     - 0.669
     - 2.58
     - 78.3
     - 0.570
   * - ff_hot, 15
     - 1.327
     - 1.256
     - 7.74
     - 84.8
     - 0.633
   * - ff_hot, 0
     - 1.327
     - 1.261
     - 6.60
     - 108.5
     - 0.624

VCTRL moves by less than 75 mV in the first 20 ns, so no slew from a rail enters the settling time. The
remaining settling is the loop's own response from the preset current. At tt and code 8 the tail starts
at 5.16 mA against 4.23 mA settled (pnoise bench), and the amplitude rises above the window once before
it settles (``doc/startup_tt.png``, made by ``make sim``).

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
   * - 1 (startup at ss_cold, code 15)
     - 28.55
     - 0.5738
   * - 10
     - 28.53
     - 0.5739

The settling time moves by 0.3 ns over a factor of 100 in the source, which is a few growth time
constants of the start-up, so the figure does not depend on the stand-in.

Detector hold time constant
---------------------------

The detector bench at CORNER steps the amplitude down by 20% and prints the time to 63% of the fall. It
is 3.44 ns at tt, 3.50 ns at ss_cold and 3.24 ns at ff_hot, so the hold
pole stays above 40 MHz, more than four times the highest loop crossover that the plan allows. The fall
is set by the 40 uA sink at about 22 mV/ns and is a slew rather than an exponential.

Reference step at code 0 and ss_cold
------------------------------------

The refstep bench at ss_cold and code 0, where the loop gain is highest, gives 1.77% overshoot for the
20 mV rise and 1.74% for the fall. At code 15 and ss_cold the figures are 3.47% and 4.05%, the largest of
the six runs.

Squarer at the highest frequency and lowest amplitude
-----------------------------------------------------

The squarer_start bench at CORNER drives 2.46 GHz at 0.25 V peak on each
tank node. CLK toggles rail to rail on every cycle from 4.9 ns after EN at tt, 6.5 ns at ss_cold and
4.1 ns at ff_hot.

Phase noise estimate
--------------------

The pnoise bench at CORNER, code 8. The estimate is from .noise with the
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

One ngspice thread a run, timed with ``time signoff sim signoff/purtone.toml BENCH --corner tt`` while
the three runs shared the 8-core machine, and the whole of ``.ci/run`` on a clean clone.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated time
     - Wall time
   * - one startup run, code 8
     - 250 ns
     - 52 s
   * - one sweep run
     - 790 ns
     - 2 min 34 s
   * - one refstep run, code 0
     - 550 ns
     - 1 min 52 s
   * - ``.ci/run``, 8 cores
     - 33 startup, 3 sweep, 6 refstep, 3 pnoise runs and the block benches
     - 8 min 29 s
