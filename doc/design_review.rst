Design review
=============

The plan was reviewed before design work began by reading it against the specification and working
concrete cases by hand. No simulation was part of the review. The table keeps each failing case that held,
how serious it was, what the design does about it, and the bench or run that covers it. Cases R1 to R10
come from the first review of the plan, cases S1 and S2 from a second one, and cases T1 to T4 from a
review of the first whole circuit by reading its netlists and running its benches. Cases F1 to F5 come from
the review of the spread-spectrum plan, and cases D1 to D5 from a review of the drawn circuit and from the
design work that followed it. Cases H1 to H5 come from a review of the circuit with the fine bank, prescaler
and clock monitor, which ran cases beyond the sign-off corners on the whole circuit, and cases P1 to P5 from
a review of the plan's answer to them and of the sequencer's plan. A case listed as open has no covering run
yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - With EN low pulling VCTRL to VDD, the amplifier would have to slew about 0.7 V before the control
       transistor conducts. At a few V/us that alone takes 110 to 370 ns against the 200 ns settling limit.
     - Serious
     - A diode-connected unit of the control transistor, at the typical reference current over 16, presets
       VCTRL through a transmission gate while EN is low and is released when EN rises.
     - ``startup`` prints ``vctrl_pre_v``, ``vctrl_en20_v`` and ``itail_en20_ma``; own row
       ``preset_offset``; the settling row at codes 0, 8 and 15.
   * - R2
     - A 10 uA discharge into 2 pF puts the hold pole at 13 to 23 MHz, so a 10 MHz loop crossover loses
       its margin and step overshoot reaches 25 to 34%.
     - Serious
     - The hold node is discharged by 40 uA into 1.6 pF plus the amplifier input (under 2 pF at cap high), and the replica runs
       at the current of one follower.
     - ``detector`` prints ``hold_tau_ns`` (own row ``detector_hold``); ``refstep`` at codes 0 and 15.
   * - R3
     - Loop gain is highest at code 0 and the slow cold corner, and a unity-gain margin does not show the
       margin of a loop that crosses near twice the amplifier's bandwidth.
     - Serious
     - Compensation is set at ss_cold. The amplifier's unity-gain margin is kept as its own check only.
       The model linearises the whole loop at its settled point and reports its crossover and margin.
     - ``refstep`` at code 0 and ss_cold; own rows ``model_margin_c0`` and ``model_margin_c15`` (the
       ``model_loop`` bench) at every corner. The fault ``miller_cap_small`` draws the Miller capacitor
       at a tenth of its size. The amplifier's unity-gain margin still passes (62.4 to 80.3 deg against 60) while the
       model's loop margin at code 0 falls to 24.0 to 30.0 deg, and the transistor start-up at tt and
       code 0 still moves by 2.6% in its last 30 ns.
   * - R4
     - The model's envelope equation without the factor 2 gives half the tank's time constant.
     - Minor
     - The model steps 2C dA/dt = I1(A) - A/Rp, with C and Rp the tank's differential capacitance and
       resistance.
     - ``tests/test_model.py`` (test_growth_below_saturation) runs the model below saturation with a
       fixed 20 mS pair and 2 pF, 300 ohm tank, and holds the growth rate to (gm/2 - 1/Rp)/(2C) within 1%.
       Without the factor 2 the rate doubles. The same file holds the envelope pole of the loop margin to
       1/(2 pi 2 Rp C).
   * - R5
     - The frequency plan understated the MIM spread and the capacitance that an off unit keeps.
     - Minor
     - Units are sized from on less off capacitance (276 fF a side, a net 128 fF differential).
     - ``bankunit`` prints on and off capacitance per corner (own rows ``bank_unit_q`` and
       ``bank_unit_off``); ``sweep`` at every corner.
   * - R6
     - The CI run count and the sweep length were understated.
     - Minor
     - The sweep dwells 40 ns a code after a 150 ns start. The wall time of each long bench is recorded.
     - Wall times in the README.
   * - R7
     - The clock was never checked at the highest tank frequency and lowest amplitude.
     - Minor
     - ``squarer_start`` drives 2.46 GHz at 0.25 V peak, and own rows hold ``clk_per_tank`` at codes 0
       and 15.
     - ``squarer_start`` at every corner; own row ``clock_code_ends``.
   * - R8
     - With EN high and no oscillation the operating point has the tail at its maximum, about twice the
       settled current, so a .noise run there is at the wrong bias.
     - Minor
     - ``pnoise`` settles the loop first, then forces VCTRL to its settled value for the .noise run, and
       prints the tail current of both.
     - ``pnoise`` prints ``itail_ma`` and ``itail_op_ma``.
   * - R9
     - A single start pulse decays in 2 Rp C before the pair has gain, so start-up grows from rounding error.
     - Minor
     - A seeded trrandom differential current at the tank's thermal level drives LP and LN for the whole
       run, as a stand-in for device noise.
     - ``startup`` at code 15 with the source scaled by 0.1 and 10, recorded in the datasheet.
   * - R10
     - With plates at VDD, a 7 to 8 code step passes through code 0 and a half-on switch, and an off
       switch's gate oxide sees 2.28 V at 1.98 V.
     - Minor now, serious for a trim sequencer
     - Off plates sit about 0.55 V below VDD (tt) through 185 kohm resistors, and switched pull-downs take an on
       bit's plates to VSS.
     - ``codestep`` steps all four bits from 7 to 8 and back at ss_cold and ff_hot; own row
       ``codestep_clock``. The lowest amplitude during a step is recorded with its cause.
   * - S1
     - The VCTRL preset needs bias current while EN is low, which a bias block gated by EN would not give.
     - Serious
     - The IBIAS input diode, the NMOS reference, the preset sink and the plate bias stay on while EN is
       low. Only the PBIAS and NBIAS outputs are gated.
     - ``startup`` prints ``vctrl_pre_v`` before EN rises; own row ``preset_offset``.
   * - S2
     - The crossings leave out fast and hot at the lowest supply, where coil loss is highest and the
       headroom is least.
     - Minor
     - The crossings target includes ff at 125 C and 1.62 V for every block, beside ss at 125 C and ff at
       -40 C and 1.62 V.
     - ``make crossings`` runs every block bench and the start-up at codes 0 and 15 at the six crossings,
       recorded in the runs kept outside the rows.
   * - T1
     - The detector's balance point moves from 0.583 V at ss_cold to 0.629 V at ff_hot, because the
       followers conduct in pulses while the replica runs at their average current, and one-device
       followers add about 9% of mismatch. One of 8 seeds settles at 0.514 V at ss_cold and code 0.
     - Serious
     - The replica runs at three times the followers' average current density, followers and replica
       are two equal units each, and VREF is 1.355 V, which centres the mismatch spread in the window.
     - Own row ``detector_balance``; ``amplitude_mismatch`` with 8 seeds at every corner; the start-up
       at codes 0 and 15 at the crossings.
   * - T2
     - The clock duty at ss_cold and code 0 is 46.9%, and 45.9% on one mismatch seed, because CLK rises
       much more slowly than it falls at 1.62 V and -40 C.
     - Minor
     - The enable gate and the output driver are twice as wide at the same ratios.
     - ``duty_mismatch`` with 8 seeds at every corner; own rows ``squarer_duty_fast`` and
       ``squarer_duty_slow``.
   * - T3
     - The ea_loop bench biases the amplifier through an ideal switch and sets its level with a
       behavioural source, where the bias block belongs.
     - Minor
     - The ea_loop, ea_ac, detector and tailiv benches drive their block from the bias block itself, and
       the amplifier's unity-gain loop runs at the VCTRL level without a level shift.
     - ``ea_stability`` at every corner.
   * - T4
     - Drawn wiring and the MIMs' bottom plates take part of the 4 to 5% frequency margin of the
       schematic.
     - Serious
     - Pair, tail and bank are drawn and extracted in every whole-circuit bench, and the fixed MIMs went
       from 22.8 to 21 um after extraction moved code 0 to 2.06 GHz at ss_cold.
     - ``f_code0``, ``f_code15`` and ``monotonic`` on the extracted core at every corner; the MIM
       overlap that the extraction adds stands as a tool item in the pending list.
   * - F1
     - A fine unit sized from its on capacitance keeps about 16% when off, so sixteen units span only 1.02 to
       1.04 coarse LSB, and a floating off plate drifts with leakage at 125 C.
     - Serious
     - Each unit is sized from on less off capacitance (two 26.6 fF MIMs, 16% kept when off). A hold path of
       two 94 kohm resistors, which an lvt PMOS opens while the unit is on, holds each off plate at VPLATE.
     - Own rows ``fine_unit_off``, ``fine_unit_q`` (``fineunit``), ``fine_span_c0``, ``fine_span_c15`` and
       ``fine_monotonic`` (``finesweep``) at every corner; ``finetran`` prints the cycles a step takes.
   * - F2
     - One 15-unit bank shared by the static fine trim and the spread clamps the spread, to 6 dB at a fine
       trim of 11.
     - Serious
     - The fine bank has 30 units. The fine trim turns on units 0 to 15 and the spread adds up to 15 more.
     - The fine bank and ``finestep`` (fine code 15 to 30 and 30 to 15 while running). Own row
       ``spectrum_reduction`` (``spectrum`` bench, SSC 3 at FTRIM 15, coarse code 8): 12.33 to 12.39 dB at the
       four corners against 12 dB, in the CI run of commit 4fcf8b1. The 15 dB goal is printed and missed, and
       stands in ``signoff/pending``.
   * - F3
     - The bank and the squarer change without being named. A 7 to 8 step dips to 0.454 V, the fine bank's
       off capacitance lowers code 0, and the prescaler's tap loads the squarer.
     - Serious
     - Each coarse bit gets a precharge pulse to VPLATE and 2/0.15 pull-downs. The fixed MIMs went from 21
       to 20.5 um to give back the fine bank. The prescaler hangs on the squarer's EN gate, so the CLK pin
       keeps its 50 fF load.
     - ``codestep`` with own rows ``codestep_amp_min`` (open, 0.4754 V at ss_cold, with its attempts in the
       note on the code-step dip) and ``codestep_amp_max``; ``f_code0``, ``f_code15``, ``monotonic``,
       ``duty``, ``duty_mismatch`` and the squarer's duty rows rerun.
   * - F4
     - An asynchronous change of the fine trim or the spread depth can turn several units on one edge, and a
       bit-wise synchronised word can read a wrong code for one clock.
     - Minor
     - The sequencer takes a word only when two synchronised samples agree and moves the code one unit a
       clock through one slew limiter, in every mode.
     - The ``logic`` bench (own row ``logic_failures``): a carry of FTRIM from 7 to 8 and SSC changes written
       bit by bit mid-triangle, words held for one sample, at most one T bit changed on any clock; the same
       cases on the routed netlist (``flow_gate_failures``); fault ``trimseq_one_sample``. On the whole
       circuit, ``sscstep_bits`` at ss_hot and ff_hot.
   * - F5
     - A READY clocked by the divided clock cannot see the clock stop, and a supply ramp with EN high leaves
       the sequencer unreset.
     - Minor
     - The clock monitor's NOCLK rises about 100 ns after the last CLKDIV edge and stays high while EN is
       low, for the sequencer's asynchronous reset.
     - Own rows ``clkmon_trip_110``, ``clkmon_trip_155``, ``clkmon_running_110`` and ``clkmon_running_155``
       at every corner. The ``tankstop`` bench runs the sequencer's RTL through d_cosim and stops the tank
       with EN high: own rows ``ready_after_stop`` and ``t_reset_after_stop`` at ss_cold and ff_hot. The
       ``logic`` bench asserts each reset source with the clock stopped and pulses NOCLK while running.
   * - D1
     - At ff_hot and code 0 the start-up peak reached 1.36 V (each tank node near VDD + 0.7 V) and stayed
       above 0.7 V for 100 ns, and that decay set the 113 ns settling.
     - Serious
     - The VCTRL preset sink follows the trim code from 17 uA, below what each code settles at. NBIAS stays
       biased while disabled and the detector's sinks and followers are switched instead, and PBIAS has a
       diode of its own at 80 uA, so the detector and amplifier are awake within a few ns of EN.
     - Own row ``startup_peak`` (at most 0.8 V at codes 0, 8 and 15, every corner); ``settling``.
   * - D2
     - The amplitude spread with mismatch (0.533 to 0.656 V) is mostly the amplifier's offset, sigma about
       12 mV, from its one-unit tail sources and mirror loads.
     - Minor
     - Tail sources and mirror loads are three levels of three units a side at the same currents; the
       mirror nodes are preset until the output switch closes.
     - Own row ``ea_offset`` (sigma over 32 seeds at every corner); ``amplitude_mismatch``.
   * - D3
     - The tail reached 9.008 mA at VCTRL = 0.3 V at ss_cold, 8 uA over its row, because the enable switch
       dropped 0.5 V.
     - Minor
     - The enable switch is an lvt PMOS of the same width.
     - ``tail_range`` on the extracted tail, 11.05 mA at ss_cold.
   * - D4
     - During a 1 us supply ramp with EN high the swing reached 0.97 V.
     - Minor
     - None. The loop follows a supply ramp with an error of (dVDD/dt) / (2 pi GBW); the datasheet asks for a
       ramp of 5 us or more, or EN after the supply has settled.
     - ``make conditions`` (cond_ramp), and the note on the supply ramp.
   * - D5
     - The model settled at code 0 in 12.5 ns against 80.5 ns for the transistors at ss_cold, once the
       preset was below the settled current, because the amplifier's loads lift VCTRL by up to 0.1 V before
       its driver wakes.
     - Minor
     - The model applies the amplifier's first move after enable, from the ea_loop bench's enable copy.
     - Own row ``model_settling`` at every corner.
   * - H1
     - At ss, 125 C and 1.62 V with the passives high, code 15, the envelope reached 0.50 V only after 155 ns and
       settled after 235 ns. The tail started at 2.7 mA against 6.9 mA settled, and the amplifier then moved
       VCTRL at its small-signal rate. None of the three sign-off corners showed it.
     - Serious
     - ss_hot is a fourth sign-off corner for every row. The Miller capacitor's plate and the amplifier's mirror
       are preset at their operating voltages, the preset units sit at the control units' drain voltage, the
       control transistor has 32 units, the Miller capacitor is 1.2 pF, and the preset sink grew by 1.3 (note
       on settling at the slow hot corner).
     - ``settling`` and own row ``settle_2pct`` (at most 150 ns) at codes 0, 8 and 15 on every corner,
       ``amplitude_mismatch`` and ``duty_mismatch`` with 8 seeds at every corner, own row ``startup_peak``.
   * - H2
     - A lost IBIAS with EN high lets the amplifier take VCTRL to VSS, and the swing rises to 1.44 to
       1.54 V with the clock still running.
     - Serious
     - A copy of the IBIAS diode against a 200 kohm resistor senses the bias current, and below 3 to 6 uA it
       holds the internal enable low. A lost or missing IBIAS then gives the disabled state: the tail mirror
       is clamped, VCTRL is pulled to VDD through the preset node, the clock is held and NOCLK rises (note on
       the bias sense's speed).
     - Own rows ``swing_after_loss`` (at most 0.8 V) and ``noclk_after_loss`` (at most 400 ns) on the
       biasloss bench at ss_cold and ss_hot, with IBIAS lost at 120 ns and missing from the start; every
       corner and crossing in ``make crossings``; fault ``clkmon_pin_enable``.
   * - H3
     - With the tank stopped by VREF at VBD, the squarer and prescaler turn the tank's noise into CLKDIV edges
       at ff_hot, and NOCLK never rises.
     - Serious
     - A swing detector of its own, NMOS rectifiers on both tank nodes against a load of bias units, holds the
       squarer's clock gate and puts the prescaler in its EN-low state while the swing is below 0.21 to
       0.33 V, and releases them above 0.31 to 0.40 V. CLK and CLKDIV then rest low and the clock monitor
       raises NOCLK (note on the swing detector's threshold). The prescaler's reset comes 1.8 to 4.2 ns
       after the hold, so a divider edge already in flight completes instead of ending as a partial
       CLKDIV pulse (note on a partial CLKDIV pulse where the hold met a rising output).
     - Own rows ``noclk_after_stop`` (at most 200 ns) and ``partial_pulses`` (none) on the tankstop bench at
       ss_cold and ff_hot, ``swing_release`` and ``swing_hold`` on the swing bench at every corner; every
       corner and crossing, at codes 0 and 8, in ``make crossings``.
   * - H4
     - A frequency read from a transient runs slow by about (wh)^2/12 for a step h, and the warp moves when
       the step pattern does, so the fine steps in finestep read -0.2 to +0.81 MHz against -2.9 MHz.
     - Minor for the coarse rows, serious for the spread
     - The sweep was rerun once at tt with a 5 ps step, and its difference from the 20 ps sweep is stated
       beside the frequency figures. Fine steps are taken from the small-signal finesweep bench.
     - ``make sweep-warp`` (recorded); own rows on ``finesweep``.
   * - H5
     - The startup bench read the amplitude while the envelope still moved, 0.27 mV/ns at ss_cold and code 15.
     - Minor
     - The startup bench ends at 150 ns and prints the drift in its reading window (``drift_pct``). At ss_hot
       the swing still rises there, so the settling figures understate ss_hot, as the datasheet states.
     - Own row ``settle_2pct``; open against the final value at ss_hot and code 15.
   * - P1
     - Neither planned way of detecting a stopped tank works: VDET sits above VREP at zero swing with VREF at
       VBD, and 77 of 158 edges after the tank died at ff_hot were full swing.
     - Serious
     - The swing detector's threshold is a ratio of bias currents against the rectifiers' transfer, with their
       gates at a replica's VGS, so neither VREF nor VBD enters it. It moves with temperature, from 0.21 V
       (hold) at ss_cold to 0.40 V (release) at ff_hot. The full-swing count is not used.
     - As H3.
   * - P2
     - With the bias lost, the clock monitor's ramp is charged only by leakage and NOCLK would take about
       200 us to rise.
     - Serious
     - A lost bias drops the internal enable, and the clock monitor's ramp is pulled to VDD while that enable
       is low, so NOCLK rises within 5 to 11 ns of the loss in the clock monitor's bench and within 18 ns on
       the whole circuit.
     - Own row ``clkmon_lost`` on the clock monitor's bench, which removes IBIAS while CLKDIV runs; the
       biasloss rows of H2.
   * - P3
     - Taken literally, the fail-safe would send VCTRL to VDD at every disable and remove the start preset.
     - Serious
     - The bias is sensed on a copy of the IBIAS diode, which EN does not gate, and only a lost bias takes
       VCTRL to VDD. With EN low and the bias present the tail is clamped and VCTRL keeps its preset, as
       before.
     - ``preset_offset``, ``settling`` and ``settle_2pct`` at every corner.
   * - P4
     - A fourth corner adds a third to every bench and CI goes past 30 minutes as the benches stood.
     - Serious
     - Since the loop now settles within 2% by about 105 ns, the whole-circuit benches start their steps and
       readings sooner: startup and pnoise end at 150 ns instead of 200 ns, refstep at 340 ns instead of 420 ns,
       codestep at 330 ns instead of 370 ns, the sweep at 560 ns instead of 610 ns and finestep at 860 ns
       instead of 900 ns, and the model's open-loop core run at 60 ns instead of 120 ns. The detector bench
       steps at 10 ps instead of 5 ps, which moves its figures by under 0.1%, and the rows of the longest
       benches come first among the project's own rows, so that their runs start earlier. The README gives
       the time and core-seconds of each bench in the CI run that signs the circuit off.
     - CI time on a clean clone with the machine to itself.
   * - P5
     - The system bench cannot run the flow's netlist at a 50 ns step, and its length needs a measured run time.
     - Serious
     - The RTL runs on the whole circuit through d_cosim with its dwell and READY count as parameters (DWELL
       2, so that the depth-4 triangle of SSC 1 steps each 6 CLKDIV clocks, about 50 ns, and READY after
       8). The flow's netlist, at the product values, runs the logic bench's cases in Icarus with the kit's
       cell models. One sscstep run at ss_hot was timed before the bench joined CI: 201 s of one core for 750 ns, with five
       other runs on the machine (314 s at ff_hot beside it).
     - ``sscstep`` at ss_hot and ff_hot (own rows ``sscstep_amp_min``, ``sscstep_amp_max``,
       ``sscstep_clock``, ``sscstep_bits``, ``sscstep_turns``); ``flow_gate_failures``.

