Purtone 2.0 GHz LC clock source
===============================

Purtone is a crystal-less clock source for a SKY130 microcontroller. A cross-coupled NMOS pair on an NMOS
tail mirror drives a tank made of a 2 nH centre-tapped coil (Q = 10, outside the core), a 4-bit binary
MIM trim bank, which spans 1.6 to 2.4 GHz over code and corner, and a fine bank of 30 equal MIM units,
each about 1/12 of a trim step. An automatic amplitude control loop holds the differential tank swing at
0.6 V peak. A full-wave source-follower peak detector and a matched replica follower feed a two-stage
Miller error amplifier, whose output VCTRL sets the tail current. A self-biased inverter squarer,
AC-coupled from one tank node with a matched dummy on the other, delivers the CMOS clock. A prescaler
divides the clock by 16 (CLKDIV), and a clock monitor raises NOCLK when CLKDIV stops. The references, the
bias current and the trim bits come from pins.

The tail starts from a preset current that follows the trim code and lies below the current that the code
settles at, so the loop raises it. The clock runs within 13 ns, the swing never exceeds the 0.7 V window
after enable, and the amplitude is within 10% of its final value within 101 ns at every corner. A trim code
can be changed while the clock runs, and the fine bank is sized so that it can be stepped one unit at a time
by a spread-spectrum sequencer, which is not part of this release.

Block diagram
-------------

::

                     VDD (centre tap)
                          |
                   +----[coil]----+
                LP |              | LN
       +-----------+--[pair]------+-----------+
       |           +--[bank]------+  TRIM0..3 |
       |           +--[fine]------+  T0..T29  |
       |           +-----+--------+           |
       |                 |  tail node         |
       |             [tail mirror]<--VCTRL----+-------------+
       |                 |                    |             |
       |                VSS          [detector + replica]  [erramp]
    [squarer]--> CLK                   VDET, VREP --------->|
       |  (dummy input stage on LN)   VBD, VREF  IBIAS -> [bias]
       +--> [prescaler] --> CLKDIV --> [clkmon] --> NOCLK

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - coil centre tap and every block
   * - EN
     - input
     - CMOS
     - enable, active high
   * - TRIM0 to TRIM3
     - input
     - CMOS
     - binary trim code, TRIM3 is the MSB, code 0 is the highest frequency
   * - VREF
     - input
     - 1.355 V
     - amplitude reference, drives the replica gate only
   * - VBD
     - input
     - 1.1 V
     - detector gate bias, through the detector's bias resistors
   * - IBIAS
     - input
     - 10 uA sunk
     - bias current
   * - CLK
     - output
     - CMOS
     - clock, specified into 50 fF
   * - T0 to T29
     - input
     - CMOS
     - fine trim units, high is on; each loads its driver with at most 12 fF
   * - CLKDIV
     - output
     - CMOS
     - CLK divided by 16, low while EN is low, specified into 30 fF
   * - NOCLK
     - output
     - CMOS
     - high from about 100 ns after the last CLKDIV edge, and while EN is low

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - C
   * - VREF - VBD
     - 0.245
     - 0.255
     - 0.265
     - V
   * - VBD
     - 1.0
     - 1.1
     - 1.2
     - V
   * - IBIAS
     - 8
     - 10
     - 12
     - uA
   * - CLK load
     -
     - 50
     -
     - fF
   * - Trim code
     - 0
     -
     - 15
     -

The amplitude follows the difference VREF - VBD at about 3 mV per mV (the refstep bench moves VREF by
20 mV and the amplitude by about 60 mV), and not the level of VBD: with the difference at 0.255 V, VBD at
1.0 V and at 1.2 V both settle at 0.628 V (tt, code 8). The electrical characteristics hold at the
typical 0.255 V. The range of plus and minus 10 mV keeps the lowest mismatch sample above 0.5 V and the
highest below 0.7 V (0.533 to 0.656 V at 0.255 V), so both pins should come from one reference and move
together. VREF and VBD should rise with VDD or after it (see below). IBIAS from 8 to 12 uA moves the
amplitude from 0.626 to 0.631 V and the settling from 66.8 to 80.4 ns (tt, code 8). The supply and
temperature ranges are the sign-off corners, and the crossings of the two with the passive corners are
in the recorded runs.

Outside the operating conditions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each case below was run once on the whole circuit at tt and code 8, with the core extracted, by
``make conditions`` (the decks ``benches/cond_*.sp`` of ``signoff/conditions/purtone.toml``).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Case
     - Result
   * - VREF - VBD too small (0.1 V)
     - The loop settles at a smaller swing, 0.231 V with 1.78 mA of tail. CLK still runs at one cycle per
       tank cycle (1.90 GHz).
   * - VREF - VBD reversed (-0.1 V)
     - The detector reads above the replica at any amplitude, so the amplifier drives VCTRL to 1.77 V
       and the tail off. The tank stops, CLK stays high and the supply current is 0.86 mA.
   * - IBIAS open
     - No bias current flows. PBIAS and VCTRL rise to VDD, the tail stays off, the tank does not start,
       CLK stays high and the supply current is 0.71 mA. IBIAS must be connected.
   * - EN low for 20 ns while running
     - The tank decays to 31 uV and VCTRL returns to its preset (0.973 V). After EN rises again the
       amplitude settles at 0.627 V, within 10% 46.5 ns after the rise. The supply current with EN low
       is 90 uA.
   * - VDD ramped from 0 to 1.8 V in 1 us, EN tied to VDD
     - The tank starts at VDD = 1.25 V and CLK toggles from then on. The swing overshoots to 0.967 V near
       VDD = 1.6 V, is within 10% of its final 0.627 V 69 ns after the ramp ends, and CLK runs at one
       cycle per tank cycle. Before the tank starts, CLK follows VDD high from VDD = 0.60 V to 0.875 V.
       With VREF and VBD applied before VDD, 0.13 mA flows from VBD into VDD through the junction of the
       detector's bias switch.
   * - Trim code 0 to 15 and back while running
     - CLK keeps one cycle per tank cycle through both steps. The swing falls to 0.292 V after the step
       to code 15 and rises to 0.979 V after the step back, and leaves the 0.5 to 0.7 V window for 58.5
       and 71.9 ns. It is within 10% of its final value 102 and 84 ns after the steps. A bit that turns
       off recharges its plates to the plate bias through 185 kohm, so the frequency reads 0.26% low
       0.1 us after the step back and 0.06% low after 1 us.

A step of all four bits from code 7 to 8 and back at ss_cold and ff_hot is in the recorded runs, with
its lowest amplitude of 0.454 V.

Electrical characteristics
--------------------------

Typical values are at tt (1.8 V, 27 C). Minimum and maximum are over the three sign-off corners, tt,
ss_cold (1.62 V, -40 C, resistors and capacitors high) and ff_hot (1.98 V, 125 C, resistors and
capacitors low), and over the mismatch samples where the row says so. Every figure comes from a
transistor run of the whole circuit with the drawn core (pair, tail and bank) extracted, capacitance
only, and the other blocks as schematics, except where the source column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 22 8 8 8 10 14

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Frequency, code 0
     -
     - 2.203
     - 2.299
     - 2.400
     - GHz
     - sweep
   * - Frequency, code 8
     -
     - 1.826
     - 1.915
     - 2.011
     - GHz
     - sweep
   * - Frequency, code 15
     -
     - 1.625
     - 1.709
     - 1.800
     - GHz
     - sweep
   * - Frequency drop from one code to the next
     - codes 0 to 15
     - 24.2
     -
     -
     - MHz
     - sweep
   * - Tank amplitude, differential peak
     - codes 0, 8 and 15
     - 0.605
     - 0.629
     - 0.645
     - V
     - startup
   * - Tank amplitude with mismatch
     - 8 seeds at each corner, codes 0, 8 and 15
     - 0.533
     -
     - 0.656
     - V
     - startup, mismatch
   * - Amplitude settling to within 10% after EN
     - codes 0, 8 and 15
     - 22.7
     - 74.8
     - 113.4
     - ns
     - startup
   * - Amplitude settling with mismatch
     - 8 seeds at each corner, codes 0, 8 and 15
     - 14.0
     -
     - 119.5
     - ns
     - startup, mismatch
   * - Clock start, EN to the first full-swing CLK edge
     - codes 0, 8 and 15
     - 5.3
     - 6.6
     - 8.7
     - ns
     - startup
   * - Overshoot after a 20 mV rise of VREF
     - codes 0 and 15
     - 3.1
     - 4.4
     - 4.4
     - % of the step
     - refstep
   * - Overshoot after a 20 mV fall of VREF
     - codes 0 and 15
     - 3.3
     - 3.3
     - 5.3
     - % of the step
     - refstep
   * - CLK duty cycle into 50 fF
     - codes 0, 8 and 15
     - 49.5
     - 50.7
     - 51.2
     - %
     - startup
   * - CLK duty cycle with mismatch
     - 8 seeds at each corner, codes 0, 8 and 15
     - 49.0
     -
     - 52.3
     - %
     - startup, mismatch
   * - Supply current, enabled, code 0
     -
     - 3.95
     - 4.31
     - 5.01
     - mA
     - startup
   * - Supply current, enabled, code 8
     -
     - 5.49
     - 5.82
     - 6.64
     - mA
     - startup
   * - Supply current, enabled, code 15
     -
     - 6.40
     - 6.78
     - 7.76
     - mA
     - startup
   * - Supply current, disabled
     - EN low
     - 76.8
     - 83.3
     - 102.5
     - uA
     - cond_disabled
   * - Phase noise at 1 MHz offset, estimate from .noise
     - code 8
     - -123.4
     - -122.2
     - -120.7
     - dBc/Hz
     - pnoise

Typical values are at code 8 where the row covers it, and at code 0 for the reference steps. The
supply current includes the tail, the mirror reference, the squarer, the amplifier, the detector and the
bias, at the settled point. The phase noise is an estimate from .noise with the loop opened at the
settled VCTRL; ngspice has no periodic noise analysis, and the estimate leaves out the pair's switching
and the tail noise that the pair mixes up. It is not a measured or a periodic-steady-state figure. The
disabled current includes the 10 uA that IBIAS sinks and the bias block's preset sink and plate bias,
which stay on so that VCTRL and the bank plates are ready at enable.

Curves
------

.. figure:: frequency_code.png

   Frequency against trim code at the three corners. The bars mark the specification's 2.1 GHz floor at code 0 and 1.9 GHz ceiling at code 15.
   From ``make curves`` (the sweep bench at each corner, extracted core).

.. figure:: settling_corners.png

   Tank envelope after EN rises at 5 ns, code 8, at the three corners. The dashed lines are the 0.5 to 0.7 V window, the dotted lines
   each corner's band of 10% about its final value, and the dots where the envelope enters its band for
   good (tt 74.8 ns, ss_cold 22.7 ns, ff_hot 100.3 ns after EN). From ``make curves`` (the startup bench
   at each corner, extracted core).

.. figure:: model_transistors.png

   The real-number model against the transistors at tt, codes 0 and 15: the tank envelope after EN rises
   at 5 ns (dashed, model; solid, transistors with the extracted core). From the run folders of
   ``signoff sim signoff/purtone.toml model --corner tt`` with ``scripts/plot_model.py``.

.. figure:: layout_pair.png

   Cross-coupled pair, 589 um2.

.. figure:: layout_tail.png

   Tail mirror with the VCTRL preset, 2032 um2.

.. figure:: layout_bank.png

   Trim bank with each bit's precharge devices and drivers, 20655 um2.

Real-number model
-----------------

``model/purtone.sv`` is a SystemVerilog real-number model of the amplitude loop for simulation only. Its
ports are the IP's pins, so a microcontroller testbench can run it in place of the transistors. It needs
Icarus Verilog 12 or later with ``-g2012``:

::

    iverilog -g2012 -o soc.vvp model/purtone.sv soc_tb.sv
    vvp -n soc.vvp +purtone_params=model/params/tt.par

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Meaning
   * - ``en``
     - logic
     - EN
   * - ``trim[3:0]``
     - logic
     - TRIM3 to TRIM0
   * - ``vref``, ``vbd``
     - real, V
     - VREF and VBD
   * - ``clk``
     - logic
     - CLK, a square wave at the tank frequency once the amplitude exceeds 0.2 V
   * - ``amp``
     - real, V
     - differential peak tank amplitude

The module parameters are ``PARAM_FILE`` (the parameter file, default ``purtone.par``, which the
plusarg ``+purtone_params`` overrides) and ``STEP_NS`` (the fixed time step, 5 ps). A missing parameter
file, an unknown key, a line with too few or too many fields, a field that is not a number, a missing
key, or a saturation run that gives k_sat outside 0.5 to 2 stops the simulation with ``$fatal``.

Equations
~~~~~~~~~

The model steps the amplitude envelope A of the tank (differential peak) by forward Euler:

- Tank: 2C dA/dt = I1(A, I) - A/Rp, with C the differential capacitance of tank and pair and Rp the
  tank's differential parallel resistance at the trim code. C and 1/Rp are linear in code between the
  codes that the parameter file gives, and the frequency is 1/(2 pi sqrt(L C)).
- Pair: I1 is the describing function of the saturating pair (Casha, Predicting the Behaviour of
  Oscillators Using Describing Functions, Section 4.1), saturating at k_sat I/2: with x = k_sat I/(gm A),
  I1 = gm A/2 for x of 1 or more, and I1 = (gm A/pi) (asin x + x sqrt(1 - x^2)) below. Fully switched,
  I1 = (2/pi) k_sat I. The pair's gm per device follows the tail current I, straight in log-log between
  the pair runs. k_sat is solved at each code that has a saturation run so that the describing function
  holds the amplitude that the core holds there with the loop open, and is linear in code between
  them. It is 1.009 to 1.181 over the three corners, largest at code 0, because the core holds more swing
  per tail current than a square tail current would give.
- Detector: VDET moves toward the level that the followers settle to at A with the attack time constant
  when rising and the hold time constant when falling. That level is the detector table at A, shifted by
  VBD - 1.1 V. The replica gives VREP = VREF - (1.355 V - VREP at 1.355 V).
- Error amplifier: gain and two poles from VDET - VREP to VCTRL, the output limited to 0 to VDD and to the
  amplifier's slew rate. With EN low, VCTRL sits at the preset level of the trim code, linear in code
  between the codes that the parameter file gives. When EN rises, VCTRL steps by the amplifier's kick, the
  move that its loads give VCTRL before its driver is awake, and the amplifier integrates from there.
- Tail: I is the tail table's current at VCTRL, and zero with EN low.
- A never falls below sqrt(2 k T / C), the thermal level from which the start-up grows.

The model bench (``model/purtone_bench.sv``) raises EN at 5 ns and prints the settled amplitude (the
mean over the last 30 ns), the settling time (from EN until the envelope stays within 10%), the loop's
crossover and phase margin, and with ``+up_ns`` and ``+down_ns`` the overshoot after a 20 mV rise and
fall of VREF. The loop margin linearises the loop at the settled point as a gain and four real poles:
the amplifier's two, the envelope's (1/Rp - dI1/dA)/(2 pi 2C) and the hold node's 1/(2 pi tau_hold).

Parameters
~~~~~~~~~~

The parameter file holds one key a line, with ``#`` starting a comment.

.. list-table::
   :header-rows: 1

   * - Key and fields
     - Source
   * - ``corner NAME``, ``vdd V``, ``temp C``
     - the corner
   * - ``tank CODE F_GHZ CDIFF_PF RP_OHM``, codes 0 and 15 at least
     - tank bench at that code: coil, bank, fine bank with every unit off, and wire loads
   * - ``pair ITAIL_MA GM_MS``, two or more
     - pairgm bench at 1, 2, 3.32, 5, 7 and 9 mA of tail
   * - ``saturation CODE AMP_V ITAIL_MA``, codes 0 and 15 at least
     - pairsat bench at codes 0, 8 and 15: coil, pair, bank, tail and bias oscillating with the loop
       open, at the VCTRL where (2/pi) I Rp would be 0.6 V
   * - ``pair_cap CDIFF_FF``
     - pairgm bench at 3.32 mA, the pair's differential capacitance at 10 MHz
   * - ``detector CODE AMP_V VDET_V``, two or more at codes 0 and 15
     - detector bench at that code's tank frequency, VREF = 1.355 V, VBD = 1.1 V, amplitudes 0.5, 0.6
       and 0.7 V
   * - ``replica VREF_V VREP_V VBD_V``
     - detector bench
   * - ``hold ATTACK_NS HOLD_NS``
     - detector bench: mean attack, longest hold time constant over the three codes
   * - ``amplifier GAIN_DB P1_HZ P2_HZ SLEW_V_PER_US``
     - ea_ac bench (gain and poles) and ea_loop bench (slew)
   * - ``preset CODE VCTRL_V``, codes 0 and 15 at least
     - preset bench, VCTRL with EN low at every trim code
   * - ``kick V``
     - ea_loop bench, enable copy: VCTRL 5 ns after EN against its preset (first_move_mv)
   * - ``tail VCTRL_V ITAIL_MA``, VCTRL rising
     - tailiv bench from 0.2 to 2.0 V, with the tail node where the pair holds it at 3.32 mA

``benches/model.py`` runs those block decks through the sign-off's header and netlist of the corner
and writes the file. ``make model-params`` writes ``model/params/tt.par``, ``ss_cold.par`` and
``ff_hot.par`` from the ``model_loop`` bench, and must be run again after any change to a circuit. The
files in ``model/params`` were generated from the circuits of this release.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``model`` bench of ``signoff/purtone.toml`` fits the model at the corner, runs it at codes 0, 8 and
15 and runs the transistor start-up beside it. The figures below come from ``signoff sim
signoff/purtone.toml model --corner tt,ss_cold,ff_hot``, with the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Amplitude, model (V)
     - Amplitude, transistors (V)
     - Settling, model (ns)
     - Settling, transistors (ns)
     - Frequency, model (GHz)
     - Frequency, transistors (GHz)
     - Loop margin, model (deg)
   * - tt, 0
     - 0.638
     - 0.615
     - 80.7
     - 98.2
     - 2.275
     - 2.287
     - 82.7
   * - tt, 8
     - 0.639
     - 0.629
     - 66.2
     - 74.8
     - 1.904
     - 1.914
     - 83.8
   * - tt, 15
     - 0.638
     - 0.632
     - 37.6
     - 35.1
     - 1.700
     - 1.705
     - 84.3
   * - ss_cold, 0
     - 0.633
     - 0.605
     - 76.7
     - 76.1
     - 2.175
     - 2.192
     - 82.6
   * - ss_cold, 8
     - 0.634
     - 0.617
     - 26.1
     - 22.7
     - 1.812
     - 1.825
     - 84.4
   * - ss_cold, 15
     - 0.631
     - 0.617
     - 12.3
     - 59.1
     - 1.613
     - 1.621
     - 85.3
   * - ff_hot, 0
     - 0.645
     - 0.631
     - 92.2
     - 113.4
     - 2.386
     - 2.387
     - 82.9
   * - ff_hot, 8
     - 0.646
     - 0.641
     - 78.9
     - 100.3
     - 2.009
     - 2.008
     - 84.0
   * - ff_hot, 15
     - 0.645
     - 0.645
     - 53.3
     - 80.9
     - 1.798
     - 1.795
     - 84.5

The bench prints amp_error_pct, the worst amplitude error of the three codes, against the specification's
model_agreement limit of 10%: 3.82% at tt, 4.73% at ss_cold and 2.17% at ff_hot. The own row
model_settling holds the ratio of the model's settling to the transistors' at code 0 within 0.67 to
1.5: 0.821 at tt, 1.008 at ss_cold and 0.813 at ff_hot.

The model's settled amplitude reads 0.1 to 4.7% above the transistors', most at code 0, where the
transistors settle lower. Its frequency is within 0.8%. Its settling at code 0 is 0.81 to 1.01 times
the transistors', and at tt it is within 9 ns of theirs at codes 8 and 15. At code 15 it settles
sooner than the transistors at ss_cold (12.4 against 59.1 ns) and ff_hot (53.3 against 80.9 ns). After
enable its peak is 1.21 V against the transistors' 1.16 V at tt and code 0. The loop margin is 82.6 to
85.3 deg at every code and corner, with a crossover of 2.2 to 3.6 MHz.

Limits of the model
~~~~~~~~~~~~~~~~~~~

The model has no phase noise, duty cycle, supply current or mismatch, and no device noise beyond its
start-up level. It has no voltage-limited regime of the pair, takes the tail current at one tail-node
voltage, and takes the detector from a sine drive without the tank's common-mode ripple. A trim change
moves the capacitance at once, so the bank's switching transient and the amplitude dip that the
codestep bench records (0.454 V at ss_cold) are not in it. CLK is a square wave with no phase relation to
the tank. The model is fitted at one corner at a time. Settling and reference-step records of the model
beyond the CI corners are in the recorded runs (``make model-sweep``).

Sources of the figures
----------------------

Every figure comes from a transistor run with the core (pair, tail and bank) extracted, capacitance only,
and the other blocks as schematics, except the model's, which the table names as the model's.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Source
     - Run
   * - startup
     - ``signoff sim signoff/purtone.toml startup --corner tt,ss_cold,ff_hot --samples 0 --at code=0,8,15``,
       the same decks and netlists as the startup runs of ``make test``
   * - sweep
     - ``make curves``, the sweep bench at the three corners
   * - startup, mismatch; refstep; pnoise
     - the ``signoff run`` of ``.ci/run`` on a clean clone of the commit that added the layout pictures,
       as the recorded runs list them; the circuits have not changed since
   * - cond_disabled and the cases outside the operating conditions
     - ``make conditions``
   * - model against transistors
     - ``signoff sim signoff/purtone.toml model --corner tt,ss_cold,ff_hot``
