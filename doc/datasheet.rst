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
bias current and the trim bits come from pins. A swing detector of its own holds CLK and CLKDIV low while
the tank swing is below its threshold, so a stopped tank makes no edges, and a sense on the IBIAS diode
keeps the IP disabled while no bias current flows, so a lost bias stops the tank instead of driving the
tail to full current.

The tail starts from a preset current that follows the trim code, 0.7 to 0.95 of the current that the code
settles at, and the amplifier wakes with its Miller capacitor and mirror at their operating voltages, so
VCTRL holds its preset through enable and the loop raises the rest. The clock runs within 32 ns, once the
swing has passed the swing detector's release, the swing peaks at most 0.77 V after enable, and the
amplitude settles within 10% of its final value in less than the specification's 200 ns at every corner
with mismatch. A trim code can be changed while the clock runs, and the fine bank is sized so that it can be stepped one unit at a time
by the spread-spectrum sequencer, a synthesised block clocked by CLKDIV, which spreads the clock's energy
over a triangle of up to 15 fine steps at about 31 kHz and lowers its peak in a 1 MHz bandwidth by 12.3 dB.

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
       |                               VDET, VREP --------->|
       |                              VBD, VREF  IBIAS -> [bias + bias sense] --> internal enable
       +--> [swing detector] --> RUN                         EN -^
       |                          |
    [squarer, gated by RUN] --> CLK
       |  (dummy input stage on LN)
       +--> [prescaler, reset while RUN is low] --> CLKDIV --> [clkmon] --> NOCLK
                                                      |                    |
       FTRIM0..3, SSC0..1 --> [trimseq, reset by EN and NOCLK] <-----------+
                                   |  T0..T29 to [fine], READY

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
     - bias current; below 3 to 6 uA the IP stays disabled
   * - CLK
     - output
     - CMOS
     - clock, specified into 50 fF, low while EN is low and while the tank swing is below the swing
       detector's threshold
   * - FTRIM0 to FTRIM3
     - input
     - CMOS
     - static fine trim, 0 to 15 fine units, FTRIM3 is the MSB, 0 is the highest frequency; asynchronous
   * - SSC0, SSC1
     - input
     - CMOS
     - spread depth: none, 4, 8 or 15 fine units for SSC = 0 to 3; asynchronous
   * - READY
     - output
     - CMOS
     - high while the sequencer runs, 32 CLKDIV clocks after its reset is released
   * - CLKDIV
     - output
     - CMOS
     - CLK divided by 16, low while CLK is held, specified into 30 fF
   * - NOCLK
     - output
     - CMOS
     - high from about 100 ns after the last CLKDIV edge, while EN is low, and within 20 ns of a lost bias

The analog core's netlist (``spice/purtone.spice``) brings T0 to T29, the fine units (high is on, at most
12 fF each), out to the sequencer, and CLKDIV and NOCLK to its clock and reset; in the IP they are
internal nets.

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
     - 0.261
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
1.0 V and at 1.2 V settle at 0.647 V and 0.644 V (tt, code 8, runs of 400 ns). The electrical characteristics hold
at the typical 0.255 V. The range of minus 10 mV and plus 6 mV keeps the lowest mismatch sample above 0.5 V
and the highest below 0.7 V (the range of the mismatch row below, which moves by about 30 mV down and
18 mV up at the ends of the range), so both pins should come from one reference and move together. VREF
and VBD may come up before VDD (see the supply-ramp case below). IBIAS from 8 to 12 uA keeps the amplitude
between 0.640 and 0.646 V and settles it within 10% in 21 to 50 ns and within 2% in 83 to 107 ns, as the
preset current follows IBIAS (tt, code 8, ``make conditions``). The supply and temperature ranges are the
sign-off corners, and the crossings of the two with the passive corners are in the recorded runs.

With EN high while VDD rises, the supply should take 5 us or more to reach its range, or EN should rise
after VDD has settled. The tail current is set by VDD - VCTRL while the amplifier's output integrates
against VSS, so VCTRL follows a rising supply only with an input error of (dVDD/dt) / (2 pi GBW): about
60 mV at 1.8 V/us and the amplifier's 4.8 MHz, which holds the swing near 0.9 V for as long as the ramp
lasts (see the supply-ramp case below). The error falls in proportion to the ramp rate.

Outside the operating conditions
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each case below was run once on the whole circuit at tt and code 8, with the core extracted, by
``make conditions`` (the decks ``benches/cond_*.sp`` of ``signoff/conditions/purtone.toml``), on the
circuit of commit a6b4634, which differs from this release only in the prescaler's late reset and the
decks' start of the operating point.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Case
     - Result
   * - VREF - VBD too small (0.1 V)
     - The loop settles at a smaller swing, 0.226 V with 1.81 mA of tail. That is below the swing
       detector's release, so CLK and CLKDIV stay low and NOCLK high.
   * - VREF - VBD reversed (-0.1 V)
     - The detector reads above the replica at any amplitude, so the amplifier drives VCTRL to 1.79 V
       and the tail off. The tank stops, CLK stays within 10 uV of VSS and the supply current is 1.04 mA,
       most of it in the squarer's self-biased stages.
   * - IBIAS open
     - The bias sense holds the IP disabled: the tail is clamped, VCTRL sits at VDD, the tank does not
       start, CLK stays within 10 uV of VSS, NOCLK is high and the supply current is 14 uA.
   * - IBIAS lost, or VREF stepped to VBD, while running
     - The tank stops, CLK and CLKDIV rest low with no partial pulse, and NOCLK rises (see Safe states,
       under the electrical characteristics).
   * - EN low for 20 ns while running
     - The tank decays to 23 uV and VCTRL returns to its preset (1.133 V against 1.128 V after a long
       disable). After EN rises again the amplitude settles at 0.643 V, within 10% 18.6 ns and within 2%
       87.8 ns after the rise, and peaks at 0.697 V. The supply current in the last 10 ns with EN low is
       0.266 mA.
   * - VDD ramped from 0 to 1.8 V in 1 us, EN tied to VDD
     - The tank starts at VDD = 1.27 V, and CLK toggles from VDD = 1.28 V on, once the swing has passed
       the swing detector's release. The swing rises to 0.911 V while VDD ramps, because VCTRL follows the
       ramp only with the amplifier's tracking error (see the operating conditions), is within 10% of its
       final 0.644 V 19 ns and within 2% 34 ns after the ramp ends, and CLK runs at one cycle per tank
       cycle. Before the tank starts, CLK reaches at most 0.12 V. With VREF and VBD applied before VDD, at
       most 0.93 uA flows from VBD.
   * - Trim code 0 to 15 and back while running
     - CLK keeps one cycle per tank cycle through both steps; the swing stays above the swing
       detector's hold threshold. The swing falls to 0.326 V after the step to code 15 and rises to
       1.071 V after the step back. When all four bits turn off at once, their plates do not return to the
       plate bias with the precharge pulse: bit 3's plates sit at 0.38 V 100 ns after the step back and at
       0.81 V after 400 ns, against 1.25 V, and the frequency then still reads 0.12% low (2.2868 against
       2.2895 GHz). In a run of 3.3 us after a step from code 15 to
       0 the plates pass the plate bias between 1 and 2 us and reach 1.32 V at 3 us, and the frequency
       moves by 0.07% over that time (2.2756 to 2.2773 GHz). A step of all bits at once is therefore not for use
       while the clock is in use; the note on the plate bias after a full trim step gives the likely cause.

A step of all four bits from code 7 to 8 and back at ss_cold, ss_hot and ff_hot is under Trim steps while
running, below.

Electrical characteristics
--------------------------

Typical values are at tt (1.8 V, 27 C). Minimum and maximum are over the four sign-off corners, tt,
ss_cold (1.62 V, -40 C, resistors and capacitors high), ss_hot (1.62 V, 125 C, resistors and capacitors
high) and ff_hot (1.98 V, 125 C, resistors and capacitors low), and over the mismatch samples where the
row says so. Every figure comes from a transistor run of the whole circuit with the drawn core (pair,
tail and bank) extracted, capacitance only, and the other blocks as schematics, except where the source
column says otherwise. The runs are those of the ``signoff run`` of ``.ci/run`` on a clean clone of commit
11dfed0, except the disabled current, which ``make conditions`` ran at the four corners on the circuit of
commit a6b4634, before the prescaler's late reset, and the spread-spectrum mode and the stopped tank with
the sequencer running, from commit 4fcf8b1 as their notes say.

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
     - 2.160
     - 2.277
     - 2.376
     - GHz
     - sweep
   * - Frequency, code 8
     -
     - 1.806
     - 1.914
     - 2.010
     - GHz
     - sweep
   * - Frequency, code 15
     -
     - 1.607
     - 1.707
     - 1.797
     - GHz
     - sweep
   * - Frequency drop from one code to the next
     - codes 0 to 15
     - 23.6
     -
     -
     - MHz
     - sweep
   * - Tank amplitude, differential peak
     - codes 0, 8 and 15
     - 0.608
     - 0.641
     - 0.653
     - V
     - startup
   * - Tank amplitude with mismatch
     - 8 seeds at each corner, codes 0, 8 and 15
     - 0.573
     -
     - 0.656
     - V
     - startup, mismatch
   * - Highest differential peak after EN
     - codes 0, 8 and 15; with mismatch at most 0.742 V
     - 0.626
     - 0.706
     - 0.763
     - V
     - startup
   * - Amplitude settling to within 10% after EN
     - codes 0, 8 and 15 [#settling]_
     - 16.3
     - 49.6
     - 69.2
     - ns
     - startup
   * - Amplitude settling with mismatch
     - 8 seeds at each corner, codes 0, 8 and 15 [#settling]_
     - 14.5
     -
     - 70.2
     - ns
     - startup, mismatch
   * - Amplitude settling to within 2% after EN
     - codes 0, 8 and 15 [#settling]_
     - 71.0
     - 92.2
     - 101.0
     - ns
     - startup
   * - Amplitude settling to within 2% with mismatch
     - 8 seeds at each corner, codes 0, 8 and 15 [#settling]_
     - 25.7
     -
     - 102.5
     - ns
     - startup, mismatch
   * - Clock start, EN to the first full-swing CLK edge
     - codes 0, 8 and 15
     - 18.4
     - 20.2
     - 31.1
     - ns
     - startup
   * - Overshoot after a 20 mV rise of VREF
     - codes 0 and 15
     - 0.5
     - 2.7
     - 7.4
     - % of the step
     - refstep
   * - Overshoot after a 20 mV fall of VREF
     - codes 0 and 15
     - 3.1
     - 3.5
     - 8.6
     - % of the step
     - refstep
   * - CLK duty cycle into 50 fF
     - codes 0, 8 and 15
     - 49.8
     - 50.7
     - 52.2
     - %
     - startup
   * - CLK duty cycle with mismatch
     - 8 seeds at each corner, codes 0, 8 and 15
     - 49.2
     -
     - 53.8
     - %
     - startup, mismatch
   * - Supply current, enabled, code 0
     -
     - 4.45
     - 4.83
     - 5.64
     - mA
     - startup
   * - Supply current, enabled, code 8
     -
     - 6.16
     - 6.49
     - 7.58
     - mA
     - startup
   * - Supply current, enabled, code 15
     -
     - 7.16
     - 7.50
     - 9.04
     - mA
     - startup
   * - Supply current, disabled
     - EN low
     - 246
     - 261
     - 306
     - uA
     - cond_disabled
   * - Phase noise at 1 MHz offset, estimate from .noise
     - code 8
     - -123.6
     - -122.3
     - -120.8
     - dBc/Hz
     - pnoise

Typical values are at code 8 where the row covers it, and at code 0 for the reference steps. The
frequencies are read from the sweep, a transient at a 20 ps step, which runs the tank slow by the
trapezoidal rule's warp: at tt a 5 ps step reads 0.2 to 0.64% higher, most at code 0, and the smallest drop
0.3 MHz larger (``make sweep-warp``, in the recorded runs). They also count the metal overlap that Magic's
extraction adds to every MIM, which lowers both ends by about 2%. The
supply current includes the tail, the mirror reference, the squarer, the amplifier, the detector, the
swing detector and the bias, at the settled point. The phase noise is an estimate from .noise with the loop opened at the
settled VCTRL; ngspice has no periodic noise analysis, and the estimate leaves out the pair's switching
and the tail noise that the pair mixes up. It is not a measured or a periodic-steady-state figure. The
disabled current includes the 10 uA that IBIAS sinks, NBIAS, the bias block's preset sink (22 uA and more
with the code) and the preset's mirror, which returns as much again, its 80 uA plate-bias diode, and the
30 uA from copies of the IBIAS diode that hold the amplifier's mirror and Miller capacitor at their
operating voltages, which all stay on so that VCTRL, the amplifier and the bank plates are ready at enable,
and the bias sense's 7 to 10 uA.

.. [#settling] The settling figures are read against the mean of the last 30 ns of a 150 ns startup run.
   At ss_hot the swing is still rising there, so they understate the settling at ss_hot. Against the final
   value at ss_hot and code 15, the settling to within 2% is longer than 150 ns, which fails the project's
   own row settle_2pct, and the settling to within 10% with mismatch is longer than the table's maximum.

Fine trim
~~~~~~~~~

T0 to T29 each switch one equal unit of the fine bank onto the tank, high is on. A unit is two 3.5 um
MIMs in series with a 4.8/0.15 lvt switch between them; with its T pin low a poly path holds its plates
at the plate bias. The units are equal, so any unit may be turned on in any order, and the frequency falls
by one step with each unit that turns on. The fine bank's all-off capacitance is part of the tank at every
code: the coarse bank's fixed MIMs are smaller by as much, so the trim range above holds with all T pins
low.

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
   * - Frequency step of one unit
     - coarse code 0, fine code 0 to 30
     - 5.01
     -
     - 6.34
     - MHz
     - finesweep
   * - Frequency step of one unit
     - coarse code 15, fine code 0 to 30
     - 2.15
     -
     - 2.48
     - MHz
     - finesweep
   * - Span of units 0 to 15 in coarse steps
     - coarse codes 0 and 15
     - 1.29
     - 1.33
     - 1.38
     - coarse LSB
     - finesweep
   * - Net capacitance of one unit, on less off
     - 2 GHz
     - 9.59
     - 11.36
     - 13.36
     - fF
     - fineunit
   * - Capacitance an off unit keeps
     - share of its on capacitance
     - 15.2
     -
     - 15.6
     - %
     - fineunit
   * - Q of an on unit
     - 2 GHz
     - 22.4
     -
     -
     -
     - fineunit
   * - Load on each T pin
     -
     - 8.4
     - 9.9
     - 11.5
     - fF
     - finetran
   * - Tank amplitude while the fine code steps
     - one unit each 50 ns, 15 to 30 and 30 to 15, coarse code 8, ss_cold and ff_hot
     - 0.625
     -
     - 0.686
     - V
     - finestep

The step is finer where the tank's capacitance is larger: at coarse code 15 a unit moves the frequency by
about 1/12 of that code's coarse step (25.6 to 27.9 MHz), at code 0 by about 1/12 of 64.2 to 68.6 MHz.
Through the fine steps CLK keeps one full-swing cycle per tank cycle. A unit that turns off lifts its
plates back to the plate bias through its hold resistors; the finetran bench reads its capacitance over
each tank cycle after T falls, and from the second cycle on it is within 4% of a step of its final value.

With the sequencer, FTRIM0 to FTRIM3 turn on fine units 0 to 15 below the spread (a static fine code equal
to FTRIM), and TRIM0 to TRIM3 with FTRIM0 to FTRIM3 make an 8-bit static trim. Sixteen fine steps span 1.29
to 1.38 coarse steps, so the fine codes of one coarse code overlap the next coarse code and the 8-bit trim
has no gap. One fine step is 0.215 to 0.277% of the frequency at coarse code 0 and 0.124 to 0.147% at
coarse code 15 over the four corners (finesweep bench, extracted bank).

Trim steps while running
~~~~~~~~~~~~~~~~~~~~~~~~

A change of TRIM0 to TRIM3 while the clock runs keeps CLK at one full-swing cycle per tank cycle. Each bit
that turns off precharges its plates to the plate bias for 2 to 3 ns; after a step of all four bits off
at once (code 15 to 0) the plates come back only over hundreds of nanoseconds, as the trim case under the
operating conditions shows. A change of all four bits at once (code 7 to 8) moves 2 pF: the swing then
dips for a few ns, to 0.477 V at ss_hot, 0.481 V at ss_cold and 0.513 V at ff_hot, below the 0.5 to 0.7 V
window at ss_hot and ss_cold, and peaks within 2 ns of the step at up to 0.696 V (codestep bench). Both
depend on the phase of the tank at which the step lands, and the dip is an open item of the project
(own row codestep_amp_min). The fine bank's unit steps stay within the window. A step of bit 3 alone
(code 0 to 8, for example) dips the swing much further than the step from 7 to 8, and at ss_hot keeps it
below the window for tens of nanoseconds, which is a failure, while CLK keeps one cycle per tank cycle.

Divided clock and clock monitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

CLKDIV is CLK divided by 16, from a buffer on the squarer's last-but-one stage and four true-single-phase
divide-by-two stages, and is held low while CLK is held (EN low, or the tank swing below the swing
detector's threshold). NOCLK is high while the internal enable is low and from about 100 ns after the last
CLKDIV edge, so the sequencer can be reset when the tank stops with EN high.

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
   * - CLKDIV cycles per 16 tank cycles
     - whole circuit, codes 0, 8 and 15, settled
     - 0.9999
     - 1.0000
     - 1.0000
     -
     - startup
   * - Division ratio
     - squarer edges at 1.6 and 2.5 GHz, and from enable
     - 16.000
     - 16.000
     - 16.000
     -
     - prescaler
   * - Prescaler supply current
     - 1.6 to 2.5 GHz
     - 54
     -
     - 84
     - uA
     - prescaler, tt
   * - NOCLK rise after the last CLKDIV edge
     - CLKDIV at 110 and 155 MHz before it stops
     - 91.4
     - 102.9 to 104.7
     - 117.9
     - ns
     - clkmon
   * - NOCLK fall after the first CLKDIV edge
     - after enable
     - 0.8
     -
     - 6.3
     - ns
     - clkmon
   * - Clock monitor supply current
     - CLKDIV at 110 and 155 MHz
     - 6.6
     -
     - 8.4
     - uA
     - clkmon, tt

While CLKDIV runs, the monitor's ramp stays below 77 mV and NOCLK within 0.4 mV of VSS. The prescaler and
the clock monitor together draw under 0.1 mA at tt, part of the supply current above.

Safe states
~~~~~~~~~~~

Two parts keep the outputs truthful when the tank does not run. A swing detector, NMOS rectifiers
AC-coupled to LP and LN against a load of bias units, drives the internal clock gate RUN. While the tank
swing is below its threshold, RUN holds the squarer's output gate, so CLK rests low, and puts the
prescaler in its EN-low state 1.8 to 4.2 ns later, once an edge already in its stages has completed, so
CLKDIV rests low; the clock monitor then raises NOCLK about 100 ns after the last CLKDIV edge. The
threshold is a ratio of bias currents against the rectifiers' transfer, with their gates at a replica's
VGS, so it does not move with VREF or VBD; it rises with temperature. A quarter bias unit of hysteresis
puts the release above the hold, and the clock starts once the swing passes the release, 18.4 to 31.1 ns
after EN.

A sense on a copy of the IBIAS diode holds the internal enable low while less than 3 to 6 uA flows. A
lost or missing bias current therefore gives the disabled state: the tail mirror is clamped, VCTRL and
the preset node are pulled to VDD, the tank stops, CLK and CLKDIV rest low and NOCLK is high. EN does not
gate the sense, so a normal disable keeps the VCTRL preset and the next enable is unchanged. When the bias
returns with EN high, the internal enable rises within 7 ns, but VCTRL starts from VDD rather than from
its preset, so the amplifier must first bring it down: in runs with IBIAS back 130 ns after the loss, the
clock returned 187 ns after IBIAS at tt and 240 ns at ss_hot, and the swing settled within 10% 205 ns
after IBIAS at tt (biasloss bench with ``--at return_ns=250``, on the circuit of commit 09060e4). IBIAS
should therefore be present before EN rises.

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
   * - Swing at which the clock is released
     - swing rising at 2.5 mV/ns
     - 0.308
     - 0.345
     - 0.405
     - V
     - swing
   * - Swing at which the clock is held
     - swing falling at 2.5 mV/ns
     - 0.212
     - 0.269
     - 0.333
     - V
     - swing
   * - Swing at which the clock is held
     - swing falling at 10 mV/ns
     - 0.167
     - 0.229
     - 0.296
     - V
     - swing
   * - NOCLK rise after the swing falls below 0.1 V
     - VREF stepped to VBD, code 8
     - 69.9
     - 86.8
     - 102.1
     - ns
     - tankstop
   * - Partial-swing CLK or CLKDIV pulses once the swing is below 0.45 V
     - VREF stepped to VBD, codes 0 and 8
     - 0
     - 0
     - 0
     -
     - tankstop
   * - NOCLK fall after VREF returns
     - code 8
     - 79.4
     - 98.2
     - 127.5
     - ns
     - tankstop
   * - Highest differential swing after IBIAS is lost
     - IBIAS to 0 with EN high, code 8
     - 0.659
     - 0.676
     - 0.727
     - V
     - biasloss
   * - NOCLK rise after IBIAS is lost
     - IBIAS to 0 with EN high, code 8
     - 7.2
     - 8.7
     - 17.3
     - ns
     - biasloss
   * - NOCLK rise after IBIAS is lost, clock monitor alone
     - CLKDIV at 110 MHz
     - 5.1
     - 6.2
     - 10.7
     - ns
     - clkmon
   * - Swing detector supply current
     - swing 0.45 to 0.5 V
     - 81
     - 87
     - 92
     - uA
     - swing

The swing detector's figures come from its block bench, on its schematic, with the tank nodes driven
through 125 ohm; the others from the whole circuit with the core extracted. The tankstop bench runs the
sequencer's RTL (SSC 1, FTRIM 15) while it stops the tank: its NOCLK figures come from the CI run of
commit 4fcf8b1 at ss_cold and ff_hot and from ``signoff sim`` of the same circuit and deck at tt and
ss_hot. The
biasloss figures, and the partial pulses at codes 0 and 8, cover the four corners from ``make crossings``
on commit 09060e4, whose circuit is this release's, with the fine bank off; the crossings of the supply,
temperature and passive ranges stay within these limits too (the recorded runs). With
mismatch, the release reaches 0.429 V at ff_hot and the hold at 10 mV/ns falls to 0.126 V at ss_cold
(8 samples at each of the four corners), where the squarer stops giving full-swing edges at about 0.12 to
0.16 V; eight mismatch samples of the tankstop bench at ss_cold gave no partial pulse on CLK or CLKDIV.
With IBIAS missing from the start, the IP stays disabled, the swing stays under 1 mV and NOCLK stays high.

Spread-spectrum mode
~~~~~~~~~~~~~~~~~~~~

A clock with all its energy in one line fails radiated-emission limits that a spread clock passes. With SSC
set, the sequencer sweeps the tank frequency down from the line that TRIM and FTRIM set, in a triangle of
4, 8 or 15 fine steps (SSC = 1, 2 or 3), so a receiver with a 1 MHz bandwidth sees one line's energy spread
over the sweep. Every level of the triangle dwells equally long, the two ends included, and the period is
4032 CLKDIV clocks (64512 tank cycles) at every depth: 27.8 to 31.3 kHz over the corners at coarse code 8.
The spread is down only, so the highest frequency is the static one and the average falls by half the
depth. READY rises 32 CLKDIV clocks after the reset is released (EN high, the clock running), once the
code has reached FTRIM; it falls at once with EN or NOCLK, and every T output with it. FTRIM and SSC may
change while the clock runs: the new word is taken after two agreeing samples and the code ramps to its new
target one fine step a CLKDIV clock, so the tank sees single-unit steps, as in the spread itself. A depth
lowered mid-triangle brings the code down to the new top in the same way.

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
   * - Fall of the peak power in 1 MHz against the unmodulated line
     - SSC 3, FTRIM 15, coarse code 8
     - 12.33
     - 12.37
     - 12.39
     - dB
     - spectrum
   * - Fall of the peak power in 1 MHz
     - SSC 2
     - 9.71
     - 9.72
     - 9.73
     - dB
     - spectrum
   * - Fall of the peak power in 1 MHz
     - SSC 1
     - 7.09
     - 7.09
     - 7.10
     - dB
     - spectrum
   * - Triangle frequency
     - SSC 3, coarse code 8
     - 27.8
     - 29.5
     - 31.3
     - kHz
     - spectrum
   * - Fine step at coarse code 8
     - fine codes 0 to 30
     - 3.00
     -
     - 3.55
     - MHz
     - spectrum
   * - Tank amplitude while the sequencer runs
     - from READY, one step each 50 ns, SSC 1, FTRIM 15, ss_hot and ff_hot
     - 0.620
     -
     - 0.649
     - V
     - sscstep
   * - CLK cycles per tank cycle while the sequencer runs
     - same
     - 1.000
     -
     - 1.000
     -
     - sscstep
   * - T outputs changed on one CLKDIV edge
     - same
     -
     -
     - 1
     -
     - sscstep
   * - READY and T reset after the tank swing falls below 0.1 V
     - VREF stepped to VBD with EN high, code 8
     - 71.0
     - 87.9
     - 103.2
     - ns
     - tankstop
   * - Sequencer supply current
     - tt, 1.8 V, CLKDIV 125 MHz
     -
     - 473
     -
     - uA
     - flow

The spectrum bench takes the tank frequency at every fine code at coarse code 8 from small-signal runs of
the coil, the extracted bank and the fine bank at the corner, runs the sequencer's RTL at its product
parameters for three triangles from READY, integrates the tank's phase over each CLKDIV clock (16 tank
cycles at that clock's code) and reads the largest share of the power in any 1 MHz band through a Hann
window. Sixteen levels 3.0 to 3.5 MHz apart at equal dwell give 10 log10(16) = 12.04 dB if each line stays
within 1 MHz; a level dwells about 1 us at a time, so its line is about 1 MHz wide and the figure reads a
little more. The absolute frequencies leave out the pair and the other blocks on the tank, which lower the
oscillating tank's frequency by about 3.5% and its steps in proportion; the reduction depends on the
levels' number, spacing and dwell only. The project's goal beyond the row, 15 dB, is not reached: with
equal dwell on 16 levels it needs each level's line spread over about 2 MHz, which means a dwell of about
0.5 us and a triangle near 60 kHz, or a dither between adjacent levels, which the equal-dwell triangle
excludes. The supply current is OpenSTA's estimate on the routed netlist with the tt Liberty and its
parasitics, with the inputs static; the registers and the clock tree take nearly all of it. It comes on
top of the supply current above, with the prescaler's and clock monitor's (under 0.1 mA) already in it.

.. figure:: spectrum_tt.png

   Power in a 1 MHz band against offset from the line at FTRIM 15, coarse code 8, tt, without the spread
   and at SSC 1 and 3. From the spectrum bench's run folder at tt in the CI run of commit 4fcf8b1, drawn
   by ``scripts/plot_spectrum.py``; ``make curves`` reruns it.

.. figure:: spread_time.png

   Tank frequency against time from READY at SSC 3, FTRIM 15, coarse code 8, tt: the RTL's code at each
   CLKDIV clock and each code's small-signal frequency, from the same run.

The sscstep bench runs the sequencer's RTL on the whole circuit through ngspice's d_cosim at SSC 1 and
FTRIM 15, with DWELL 2, so that each level of the depth-4 triangle lasts 6 CLKDIV clocks (about 50 ns),
and a READY count of 8, from EN until a whole triangle after READY; the tankstop bench runs the same
set-up while it stops the tank.

Spread-spectrum sequencer
~~~~~~~~~~~~~~~~~~~~~~~~~

The sequencer (``rtl/trimseq.sv``) drives T0 to T29 from CLKDIV. Its fine code is FTRIM plus a triangle
from 0 to the depth that SSC selects and back, and its output is a registered thermometer code, so unit i
is on while the code exceeds i. It is synthesised on sky130_fd_sc_hd and placed and routed with
OpenROAD (``flow/``).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLKDIV
     - input
     - clock, the tank clock divided by 16
   * - EN, NOCLK
     - input
     - reset, asserted asynchronously while EN is low or NOCLK is high
   * - FTRIM[3:0]
     - input
     - static fine trim, 0 to 15 units, asynchronous to CLKDIV
   * - SSC[1:0]
     - input
     - spread depth: 0, 4, 8 or 15 units for SSC = 0 to 3, asynchronous to CLKDIV
   * - T[29:0]
     - output
     - fine units, high is on
   * - READY
     - output
     - high once the sequencer has run READY_COUNT clocks out of reset

In reset every T output and READY are low. The reset is released through two flops on CLKDIV, so READY
rises on the 34th CLKDIV edge after EN rises or NOCLK falls (about 270 ns at 2 GHz). FTRIM and SSC each
pass two flops, and a word is taken only when two successive samples agree, so a word that is present for
one CLKDIV edge only, or a change of several bits caught half-way, never reaches the code; a change reaches
the code four to five clocks after it settles on the pins. Each triangle level dwells equally long, the
two ends included, for 126, 224 and 403 clocks at depths 15, 8 and 4, so the triangle's period is 4032
clocks (4030 at depth 4), 31.0 kHz at 2 GHz, at every depth. A slew limiter moves the code at most one
unit a clock toward its target in every mode, so at most one T output changes on a CLKDIV edge, and a
change of FTRIM or SSC while running becomes a ramp of single-unit steps. The parameters ``DWELL``
(126, the dwell at depth 15) and ``READY_COUNT`` (32) keep those product values in the flow's netlist.

.. list-table::
   :header-rows: 1
   :widths: 40 30 15 15

   * - Parameter
     - Conditions
     - Value
     - Source
   * - Standard cells, excluding fill, tap and decap
     - sky130_fd_sc_hd
     - 413
     - flow
   * - Cell area
     -
     - 4523 um2
     - flow
   * - Core area
     - 40% utilisation
     - 9284 um2
     - flow
   * - Setup slack, CLKDIV at 6.0 ns (167 MHz)
     - ss, -40 C, 1.60 V Liberty, routed parasitics, 5% derate
     - 0.294 ns
     - flow
   * - Hold slack
     - ff, -40 C, 1.95 V Liberty, routed parasitics, 5% derate
     - 0.067 ns
     - flow
   * - DRC markers, antenna violations, LVS mismatches
     - kit's KLayout deck; OpenROAD check_antennas; Magic extraction against the netlist in Netgen
     - 0, 0, 0
     - flow
   * - Testbench failures, RTL and routed netlist
     - 339903 checks (RTL, two parameter sets), 319764 checks (netlist, kit's cell models)
     - 0, 0
     - logic, flow

The testbench (``rtl/trimseq_bench.sv``) drives only the ports, so the same cases run on the RTL in
Icarus and Verilator and on the routed netlist. It checks each reset source with the clock stopped, no
unknown output in reset, READY's edge count after each release, every static FTRIM, the triangle's bounds,
equal dwell and period at every depth at FTRIM 0 and 15, a carry of FTRIM from 7 to 8 and changes of SSC
written bit by bit mid-triangle, words held for one sample only, NOCLK pulses while running, and on every
clock a thermometer code with at most one bit changed.

Curves
------

.. figure:: frequency_code.png

   Frequency against trim code at the four corners. The bars mark the specification's 2.1 GHz floor at
   code 0 and 1.9 GHz ceiling at code 15. From the sweep runs of the ``signoff run`` of ``.ci/run`` on a
   clean clone of commit 11dfed0 (extracted core), drawn by ``scripts/plot_frequency.py``; ``make curves``
   reruns them.

.. figure:: settling_corners.png

   Tank envelope after EN rises at 5 ns, code 8, at the four corners. The dashed lines are the 0.5 to 0.7 V
   window, the dotted lines each corner's band of 10% about its final value, and the dots where the
   envelope enters its band for good (tt 49.6 ns, ss_cold 16.4 ns, ss_hot 45.4 ns, ff_hot 68.9 ns after
   EN). From the startup runs of the same CI run (extracted core), drawn by ``scripts/plot_settling.py``;
   ``make curves`` reruns them.

.. figure:: model_transistors.png

   The real-number model against the transistors at tt, codes 0 and 15: the tank envelope after EN rises
   at 5 ns (dashed, model; solid, transistors with the extracted core). From the model bench's run folder at
   tt in the same CI run, with ``scripts/plot_model.py``.

.. figure:: layout_pair.png

   Cross-coupled pair, 589 um2.

.. figure:: layout_tail.png

   Tail mirror with the VCTRL preset and its loop, 2279 um2.

.. figure:: layout_bank.png

   Trim bank with each bit's precharge devices and drivers, 20655 um2.

.. figure:: layout_trimseq.png

   Spread-spectrum sequencer, routed on sky130_fd_sc_hd, 100 x 100 um die (``make flow``).

Real-number model
-----------------

``model/purtone.sv`` is a SystemVerilog real-number model of the amplitude loop and the fine trim for
simulation only, built around the RTL of the spread-spectrum sequencer. Its ports are the IP's pins, so a
microcontroller testbench can run it in place of the transistors. It runs in Icarus Verilog 12 or later
with ``-g2012``, and in Verilator 5 with ``--binary --timing``:

::

    iverilog -g2012 -o soc.vvp rtl/trimseq.sv model/purtone.sv soc_tb.sv
    vvp -n soc.vvp +purtone_params=model/params/tt.par

    verilator --binary --timing --timescale 1ns/1ps -Wno-ZERODLY -Wno-WIDTHEXPAND --top-module soc_tb \
        rtl/trimseq.sv model/purtone.sv soc_tb.sv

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
   * - ``ftrim[3:0]``, ``ssc[1:0]``
     - logic
     - FTRIM3 to FTRIM0 and SSC1, SSC0, into the sequencer
   * - ``vref``, ``vbd``
     - real, V
     - VREF and VBD
   * - ``clk``
     - logic
     - CLK, a square wave at the tank frequency once the amplitude exceeds 0.2 V
   * - ``t[29:0]``, ``ready``
     - logic
     - the sequencer's fine-unit outputs and READY
   * - ``amp``
     - real, V
     - differential peak tank amplitude

The module parameters are ``PARAM_FILE`` (the parameter file, default ``purtone.par``, which the
plusarg ``+purtone_params`` overrides), ``STEP_NS`` (the fixed time step, 5 ps), and the sequencer's
``DWELL`` (126) and ``READY_COUNT`` (32). Every instance must connect ``ftrim`` and ``ssc``. A missing parameter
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
  them. It is 1.037 to 1.247 over the four corners, largest at code 0, because the core holds more swing
  per tail current than a square tail current would give.
- Detector: VDET moves toward the level that the followers settle to at A with the attack time constant
  when rising and the hold time constant when falling. That level is the detector table at A, shifted by
  VBD - 1.1 V. The replica gives VREP = VREF - (1.355 V - VREP at 1.355 V).
- Error amplifier: gain and two poles from VDET - VREP to VCTRL, the output limited to 0 to VDD and to the
  amplifier's slew rate. With EN low, VCTRL sits at the preset level of the trim code, linear in code
  between the codes that the parameter file gives. When EN rises, VCTRL steps by the amplifier's kick, the
  move that its loads give VCTRL before its driver is awake, and the amplifier integrates from there.
- Tail: I is the tail table's current at VCTRL, and zero with EN low.
- Fine trim: each of the sequencer's T outputs that is high adds the fine unit's net differential
  capacitance to C, so the frequency follows every fine code.
- Prescaler and clock monitor: CLKDIV is the model's clock divided by 16, held low while EN is low. NOCLK
  is high while EN is low, until the first CLKDIV edge, and from the clock monitor's trip time after the
  last edge, for the level at which CLKDIV stopped. The sequencer is the RTL itself, clocked by that CLKDIV
  and reset by EN and NOCLK.
- A never falls below sqrt(2 k T / C), the thermal level from which the start-up grows.

The model bench (``model/purtone_bench.sv``) raises EN at 5 ns and prints the settled amplitude (the
mean over the last 30 ns), the settling time (from EN until the envelope stays within 10%), the loop's
crossover and phase margin, and with ``+up_ns`` and ``+down_ns`` the overshoot after a 20 mV rise and
fall of VREF. The loop margin linearises the loop at its settled point as a gain and four real poles:
the amplifier's two, the envelope's (1/Rp - dI1/dA)/(2 pi 2C) and the hold node's 1/(2 pi tau_hold). The
settled point is solved from the tables, not read from the run, so that a loop that never settles still
gets a margin: the amplitude at which the detector meets the replica, the tail current that holds that
amplitude, and the VCTRL that gives that current. Where no such point exists, or the loop gain there is
below 1, the bench prints a line ``loop:`` with the reason and no margin, and the model bench fails.
With ``+ftrim`` and ``+ssc`` the bench drives the sequencer's inputs, and it prints the fine code and
READY at the end of the run and, with the spread on, the triangle's period in ns and in tank cycles. The
model's tests check one fine code's frequency against 1/(2 pi sqrt(L C)) by hand, and the spread's
period against 32 DWELL times 16 tank cycles, on the cases in ``tests/cases``.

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
       open for 60 ns, at the VCTRL where (2/pi) I Rp would be 0.6 V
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
   * - ``fine_cap CDIFF_FF``
     - fineunit bench: one fine unit's differential capacitance on less off (net_ff)
   * - ``clkmon TRIP_LOW_NS TRIP_HIGH_NS``
     - clkmon bench: NOCLK's trip after CLKDIV stops low (110 MHz run) and high (155 MHz run)

``benches/model.py`` runs those block decks through the sign-off's header and netlist of the corner
and writes the file. ``make model-params`` writes ``model/params/tt.par``, ``ss_cold.par``,
``ss_hot.par`` and ``ff_hot.par`` from the ``model_loop`` bench, and must be run again after any change to
a circuit. The
files in ``model/params`` were generated from the circuits of this release.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``model`` bench of ``signoff/purtone.toml`` fits the model at the corner, runs it at codes 0, 8 and
15 and runs the transistor start-up beside it. The figures below come from the model bench of
the ``signoff run`` of ``.ci/run`` on a clean clone of commit 11dfed0, with the extracted core.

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
     - 0.639
     - 0.612
     - 31.2
     - 60.0
     - 2.272
     - 2.277
     - 72.8
   * - tt, 8
     - 0.639
     - 0.641
     - 34.9
     - 49.5
     - 1.907
     - 1.913
     - 75.2
   * - tt, 15
     - 0.639
     - 0.645
     - 38.7
     - 46.5
     - 1.703
     - 1.707
     - 76.2
   * - ss_cold, 0
     - 0.634
     - 0.608
     - 23.4
     - 16.7
     - 2.172
     - 2.182
     - 71.3
   * - ss_cold, 8
     - 0.634
     - 0.633
     - 22.4
     - 16.4
     - 1.814
     - 1.823
     - 73.8
   * - ss_cold, 15
     - 0.634
     - 0.640
     - 27.1
     - 16.2
     - 1.615
     - 1.622
     - 75.2
   * - ss_hot, 0
     - 0.633
     - 0.619
     - 27.6
     - 34.7
     - 2.160
     - 2.160
     - 77.4
   * - ss_hot, 8
     - 0.633
     - 0.630
     - 13.7
     - 45.4
     - 1.806
     - 1.807
     - 80.8
   * - ss_hot, 15
     - 0.633
     - 0.622
     - 15.3
     - 48.9
     - 1.609
     - 1.608
     - 82.6
   * - ff_hot, 0
     - 0.644
     - 0.633
     - 37.2
     - 69.2
     - 2.382
     - 2.376
     - 73.1
   * - ff_hot, 8
     - 0.644
     - 0.650
     - 42.1
     - 68.9
     - 2.011
     - 2.008
     - 75.5
   * - ff_hot, 15
     - 0.644
     - 0.653
     - 46.8
     - 69.2
     - 1.802
     - 1.797
     - 76.5

The bench prints amp_error_pct, the worst amplitude error of the three codes, against the specification's
model_agreement limit of 10%: 4.36% at tt, 4.21% at ss_cold, 2.38% at ss_hot and 1.80% at ff_hot. The own
row model_settling holds the ratio of the model's settling to the transistors' at code 0 within 0.67 to
1.5: 0.520 at tt, 1.401 at ss_cold, 0.795 at ss_hot and 0.538 at ff_hot, so the row is missed at tt and
ff_hot and stands on the pending list.

The model's settled amplitude reads 1.8 to 4.4% above the transistors' at code 0, where the transistors
settle lower, and within 1.8% of theirs at codes 8 and 15. Its frequency is within 0.6%. Its oscillation
grows from the moment of enable with the tail already at its table current, a few nanoseconds ahead of
the transistors', so it winds up a higher start-up peak (0.84 V at tt and code 0 against 0.70 V) and
decays from it sooner; where the transistors settle by the decay of their own peak (tt and ff_hot), the
model settles in about 0.52 to 0.54 of their time (see the note on the model's settling once the start
winds the tail up). The loop margin is 71.3 to 82.6 deg at every code and corner, with a crossover of 2.9
to 8.7 MHz.

Limits of the model
~~~~~~~~~~~~~~~~~~~

The model has no phase noise, duty cycle, supply current or mismatch, and no device noise beyond its
start-up level. It has no voltage-limited regime of the pair, takes the tail current at one tail-node
voltage, and takes the detector from a sine drive without the tank's common-mode ripple. A trim change
moves the capacitance at once, so the bank's switching transient and the amplitude dip that the
codestep bench records (0.477 V at ss_hot) are not in it. CLK is a square wave with no phase relation to
the tank, and it runs while the model's swing is above a fixed 0.2 V, without the swing detector's
thresholds and hysteresis. The model has no IBIAS, so it has no bias sense either. The model is fitted at one corner at a time. Settling and reference-step records of the model
beyond the CI corners are in the recorded runs (``make model-sweep``).

Sources of the figures
----------------------

Every figure of the electrical characteristics comes from a transistor run of the whole circuit with the
core (pair, tail and bank) extracted, capacitance only, and the other blocks as schematics; the fine trim
and divided-clock tables hold block benches on the schematic of their block, with the extracted bank
where the bench has it. The model's figures are the model's, as its table says.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Source
     - Run
   * - startup, startup mismatch, sweep, refstep, codestep, finestep, pnoise, finesweep, fineunit,
       prescaler, clkmon, swing, model against transistors; tankstop at ss_cold and ff_hot, biasloss at
       ss_cold and ss_hot
     - the ``signoff run`` of ``.ci/run`` on a clean clone of commit 11dfed0 (its run folders under
       ``build/signoff/purtone/spec``)
   * - logic, flow (the sequencer)
     - the ``signoff run`` of ``.ci/run`` on a clean clone of commit bb435d8
   * - spectrum, sscstep, tankstop with the sequencer, sequencer supply current
     - the ``signoff run`` of ``.ci/run`` on a clean clone of commit 4fcf8b1
   * - tankstop and biasloss at the other corners, tankstop with mismatch
     - ``make crossings`` on the circuit of commit 09060e4, whose circuit is this release's
   * - swing with mismatch
     - ``make crossings`` on the circuit of commit a6b4634, whose swing detector is this release's
   * - finetran
     - not run by any row; from ``signoff sim signoff/purtone.toml finetran`` at the four corners on the
       circuit of commit a6b4634, whose fine bank and bias are this release's
   * - cond_disabled and the cases outside the operating conditions
     - ``make conditions`` on the circuit of commit a6b4634, before the prescaler's late reset and the
       decks' start of the operating point, at tt and code 8 (cond_disabled at the four corners)
