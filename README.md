# Purtone

Purtone is a 2.0 GHz crystal-less LC clock source for a SKY130 microcontroller. A cross-coupled NMOS pair
on an NMOS tail mirror drives a tank made of a lumped 2 nH centre-tapped coil (Q = 10, outside the core), a
4-bit binary MIM trim bank and a fine bank of 30 equal MIM units. An automatic amplitude control loop holds
the differential tank swing at 0.6 V peak across trim, process and temperature: a full-wave source-follower
peak detector and a matched replica follower feed a two-stage Miller error amplifier, whose output VCTRL
sets the tail current. A self-biased inverter squarer, AC-coupled from one tank node, delivers the CMOS
clock, and a prescaler divides it by 16 for the spread-spectrum sequencer, whose clock a monitor watches.
The references, the bias current and the trim bits come from pins. A swing detector holds CLK and CLKDIV
low while the tank swing is below its threshold, and a sense on the bias current keeps the IP disabled
while IBIAS is lost, so a stopped tank or a lost bias makes no clock edge and raises NOCLK.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the reference manual: operating conditions and
what happens outside them, electrical characteristics, curves, and the real-number model of the
amplitude loop (`model/purtone.sv`), which a microcontroller testbench can run in Icarus Verilog in place
of the transistors.

```
                 VDD (centre tap)
                      |
               +----[coil]----+
            LP |              | LN
   +-----------+--[pair]------+-----------+
   |           +--[bank]------+  TRIM0..3 |
   |           +--[fine]------+  T0..T29  |
   |           |              |           |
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
```

The spread-spectrum sequencer (`rtl/trimseq.sv`) drives T0 to T29 from CLKDIV, reset by EN and NOCLK:
FTRIM plus a triangle of 0, 4, 8 or 15 fine units (SSC) with equal dwell on every level, 31.0 kHz at 2 GHz,
one unit a clock at most, and READY. It is synthesised, placed and routed on sky130_fd_sc_hd by
OpenROAD-flow-scripts (`flow/`). At SSC 3 the spread lowers the peak power in a 1 MHz bandwidth by 12.3 dB
against the unmodulated line at every corner.

## Results

The figures come from the `signoff run` of `.ci/run` on a clean clone of commit 4fcf8b1, on 8 cores with
the machine to itself; the rows that it shares with the run of commit 11dfed0 gave the same figures. Every
whole-circuit bench runs the extracted core (pair, tail and bank, capacitance only) with the other blocks
as schematics and estimated wire loads between blocks, with the fine bank all off except in the sscstep,
tankstop and fine-step benches.
The block rows are schematic except where the bench holds a drawn cell. The worst value is over the four
CI corners, tt, ss_cold, ss_hot and ff_hot, and the mismatch rows over 8 seeds at every corner and codes
0, 8 and 15 (96 runs). `signoff run` ends SIGNOFF OPEN on the purtone and bank configurations: every row of
the specification is met, and the project's own rows that are missed stand on the pending list, in bold
below.

| row | limit | worst | where | netlist |
|---|---|---|---|---|
| CLK cycles per tank cycle, code 8 (clock_tt, clock) | 0.99 to 1.01 | 1.000 | every corner | extracted core |
| frequency at code 0 | at least 2.1 GHz | 2.160 GHz | ss_hot | extracted core |
| frequency at code 15 | at most 1.9 GHz | 1.797 GHz | ff_hot | extracted core |
| smallest drop from one code to the next | at least 0 | 23.6 MHz | ss_hot | extracted core |
| settled amplitude, codes 0, 8, 15 | 0.5 to 0.7 V | 0.608 to 0.653 V | ss_cold code 0, ff_hot code 15 | extracted core |
| settled amplitude with mismatch | 0.5 to 0.7 V | 0.573 to 0.656 V | ss_cold code 0, ff_hot code 15 | extracted core |
| settling after enable | at most 200 ns | 69.2 ns | ff_hot code 0 | extracted core |
| overshoot after a 20 mV rise of VREF | at most 15% | 7.4% | ff_hot code 0 | extracted core |
| overshoot after a 20 mV fall of VREF | at most 15% | 8.6% | ss_hot code 15 | extracted core |
| CLK duty cycle into 50 fF | 45 to 55% | 49.8 to 52.2% | ff_hot code 15, tt code 0 | extracted core |
| CLK duty cycle with mismatch | 45 to 55% | 49.2 to 53.8% | ss_cold code 15, ss_hot code 0 | extracted core |
| supply current at 1.8 V, 27 C | at most 12 mA | 7.50 mA | tt code 15 | extracted core |
| error amplifier phase margin, unity gain | at least 60 deg | 77.8 deg | ff_hot | schematic |
| squarer start-up at 2.46 GHz, 0.25 V peak | at most 200 ns | 7.7 ns | ss_hot | schematic |
| settled amplitude of the model against the transistors, codes 0, 8, 15 | at most 10% | 4.36% | tt | model and extracted core |
| phase noise at 1 MHz, .noise estimate (stretch) | at most -110 dBc/Hz | -120.8 dBc/Hz | ff_hot | extracted core |

The sweep's frequencies are read from a transient at a 20 ps step, which runs a tank slow by the
trapezoidal rule's warp: at tt, a 5 ps step reads code 0 0.64% and code 15 0.32% higher, and the smallest
drop 0.3 MHz larger (`make sweep-warp`, in `doc/records.rst`). The frequency rows also count the MIM
overlap that the extraction adds (see the Layout section), which lowers both ends by about 2%.

The project's own rows:

| row | limit | worst | netlist |
|---|---|---|---|
| settling within 2% after enable, codes 0, 8, 15 (settle_2pct) | at most 150 ns | 101.0 ns (ff_hot code 8); 102.5 ns with mismatch; read against the mean of the last 30 ns of a 150 ns run, where the swing at ss_hot is still rising, so these figures understate ss_hot; **against the final value at ss_hot and code 15, longer than 150 ns, pending** | extracted core |
| start-up peak, codes 0, 8, 15 (startup_peak) | at most 0.8 V | 0.763 V (ff_hot code 15) | extracted core |
| clock at codes 0 and 15 (clock_code_ends) | 0.99 to 1.01 | 1.0000 | extracted core |
| CLKDIV cycles per 16 tank cycles (divider) | 0.99 to 1.01 | 0.9999 to 1.0000 | extracted core |
| code step 7 to 8 and back: clock, lowest, highest amplitude | 0.99 to 1.01; at least 0.5 V; at most 0.7 V | 1.000; **0.4765 V (ss_hot), pending**; 0.6964 V (ss_hot) | extracted core |
| fine steps 15 to 30 and 30 to 15: lowest, highest amplitude, clock | 0.5 to 0.7 V; 0.99 to 1.01 | 0.625 to 0.686 V; 1.000 | extracted core |
| stopped tank (VREF to VBD), ss_cold and ff_hot: NOCLK after the swing falls below 0.1 V; partial CLKDIV pulses (noclk_after_stop, partial_pulses) | at most 200 ns; none | 102.1 ns (ss_cold); 0 | extracted core |
| lost bias (IBIAS to 0 with EN high), and IBIAS missing, ss_cold and ss_hot: highest swing; NOCLK after the loss (swing_after_loss, noclk_after_loss, noclk_bias_missing) | at most 0.8 V; at most 400 ns | 0.727 V (ss_cold); 17.3 ns (ss_cold); 0 ns | extracted core |
| VCTRL preset against its settled value (preset_offset) | at most 250 mV | 64.3 mV | extracted core |
| coil Q from 1.6 to 2.5 GHz at 27 C | 9.9 to 10.1 | 9.906 to 10.094 | schematic |
| tank resistance at codes 0 and 15 (tank_rp) | at least 150 ohm | **142.2 ohm (ss_hot code 15), pending** | extracted bank |
| bank unit Q, share an off unit keeps | at least 20; at most 8% | **14.7 (ss_hot), pending**; 7.59% | extracted bank |
| tail current at VCTRL = 0.3 V (tail_range) | at least 9 mA | 12.41 mA | extracted tail |
| detector hold time constant, balance point | at most 5.3 ns; 0.558 to 0.642 V | 3.95 ns; 0.603 to 0.614 V | schematic |
| amplifier gain, offset sigma over 32 seeds | at least 60 dB; at most 6 mV | 65.3 dB; 4.90 mV | schematic |
| squarer duty at the ends of the tank's range | 45 to 55% | 49.2 to 50.7% | schematic |
| fine unit Q, share an off unit keeps | at least 20; at most 20% | 22.4; 15.6% | schematic |
| fine codes monotonic; span of units 0 to 15 at coarse codes 0 and 15 | at least 0; at least 1.1 coarse LSB | 2.15 MHz; 1.29 and 1.30 | schematic, extracted bank |
| prescaler ratio at 1.6 and 2.5 GHz and after a supply ramp | 15.99 to 16.01 | 16.000 | schematic |
| clock monitor: NOCLK while running; trip after the last edge; NOCLK after IBIAS is removed (clkmon_lost) | at most 0.162 V; 50 to 200 ns; at most 400 ns | 0.3 mV; 91.4 to 117.9 ns; 10.7 ns | schematic |
| swing detector: swing at which it releases the clock, at which it holds it while the swing falls at 10 mV/ns (swing_release, swing_hold) | at most 0.45 V; at least 0.15 V | 0.405 V (ff_hot); 0.167 V (ss_cold) | schematic |
| model loop margin at codes 0 and 15 | at least 50 deg | 71.3 deg | model |
| model settling against the transistors at code 0 | 0.67 to 1.5 | **0.520 (tt), pending** | model and extracted core |
| spread: fall of the peak power in 1 MHz at SSC 3, FTRIM 15, code 8, every corner (spectrum_reduction); goal | at least 12 dB; 15 dB | 12.33 dB (ss_hot); **goal missed, pending** | RTL codes and small-signal frequencies, extracted bank |
| sequencer's RTL on the whole circuit, SSC 1, FTRIM 15, one step each 50 ns, ss_hot and ff_hot: amplitude from READY, CLK per tank cycle, T bits changed on one CLKDIV edge, triangle turns (sscstep_*) | 0.5 to 0.7 V; 0.99 to 1.01; at most 1; at least 2 | 0.620 to 0.649 V; 1.000; 1; 2 | RTL through d_cosim and extracted core |
| stopped tank with the sequencer running, ss_cold and ff_hot: READY's fall, T at its reset code, after the swing falls below 0.1 V (ready_after_stop, t_reset_after_stop) | at most 200 ns | 103.2 ns; 103.2 ns (ss_cold) | RTL through d_cosim and extracted core |
| sequencer testbench failures, RTL in Icarus (logic_failures) | 0 | 0 of 339903 checks | RTL |
| sequencer routed: setup slack at ss -40 C, hold slack at ff -40 C, CLKDIV 6.0 ns, 5% derate | at least 0; at least 0 | 0.294 ns; 0.067 ns | routed netlist and parasitics |
| sequencer routed: DRC markers, antenna violations, LVS mismatches, testbench failures on the netlist | 0 | 0, 0, 0, 0 of 319764 checks | routed layout and netlist |

The runs kept outside these rows, the crossings among them, are in `doc/records.rst`. The code step and
the bank unit's Q at ss_hot are traded against the capacitance that an off unit keeps, and the model's
start-up leads the transistors'; the pending list gives each case with its attempts, and `doc/notes/` the
design failures behind them.

![Start-up at tt and code 8](doc/startup_tt.png)

The figure shows the differential tank voltage and its envelope after EN rises at 5 ns, at tt and code 8,
with the core extracted (the startup run of the same CI run at tt and code 8; `make sim` reruns it). The
dashed lines are the 0.5 to 0.7 V amplitude window. VCTRL starts from its preset, 1.128 V against 1.127 V
settled, and holds it through enable, because the amplifier's Miller capacitor and mirror are preset at
their operating voltages. The amplifier winds the tail up a little while the oscillation grows from
noise, so the envelope peaks at 0.706 V about 45 ns after EN, is within 10% of its final 0.641 V after
49.6 ns and within 2% after 92.2 ns. CLK starts 20.2 ns after EN, once the swing passes the swing
detector's release.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | centre tap and all blocks |
| EN | input | CMOS | enable, active high |
| TRIM0 to TRIM3 | input | CMOS | binary trim code, TRIM3 is the MSB, code 0 is the highest frequency |
| FTRIM0 to FTRIM3 | input | CMOS | static fine trim, 0 to 15 fine units (each about 1/12 of a TRIM LSB), 0 is the highest frequency; asynchronous |
| SSC0, SSC1 | input | CMOS | spread depth: none, 4, 8 or 15 fine units; asynchronous |
| VREF | input | 1.355 V | amplitude reference, drives the replica gate only |
| VBD | input | 1.1 V | detector gate bias, through the detector's bias resistors |
| IBIAS | input | 10 uA sunk | bias current; below 3 to 6 uA the IP stays disabled |
| CLK | output | CMOS | clock, specified into 50 fF, low while EN is low or the tank swing is below the swing detector's threshold |
| CLKDIV | output | CMOS | CLK divided by 16, low while CLK is held, for the sequencer's clock (30 fF) |
| NOCLK | output | CMOS | high about 100 ns after the last CLKDIV edge, while EN is low, and within 20 ns of a lost bias |
| READY | output | CMOS | high while the sequencer runs, 32 CLKDIV clocks after EN rises with the clock running; low at once with EN or NOCLK |

The analog core's subcircuit `purtone` (`spice/purtone.spice`) brings the fine units T0 to T29 out as
pins for the sequencer, which drives them from standard-cell flip-flops (at most 12 fF each).

VREF and VBD take one value each at every corner. Their difference, 0.255 V, was chosen once: VREF
= 1.343 V settles the loop at 0.600 V at tt and code 8, and the further 12 mV centres the eight mismatch
samples of every corner in the 0.5 to 0.7 V window.

## Blocks

Each block is one hand-written SPICE subcircuit in `spice/`. The top cell `purtone` connects the blocks
and carries the estimated wire loads of the nets between them. The pair, the tail and the bank are drawn,
and every whole-circuit bench simulates their extracted netlists (capacitance only).

| cell | contents |
|---|---|
| coil | 2 nH centre-tapped coil model with series metal loss (aluminium temperature coefficient), a skin-effect branch and parallel substrate loss, Q 9.91 to 10.09 from 1.6 to 2.5 GHz at 27 C |
| pair | cross-coupled nfet_01v8, 180/0.15 a side in 12 common-centroid units of six 5 um fingers, dummies and guard ring; drawn |
| tail | 32-unit lvt PMOS control transistor with two preset units among them, whose drains sit on a 1/16 copy of the mirror's reference diode, lvt enable switch, 1:8 NMOS mirror of 64/0.5 units with the reference in the middle, enable clamp, VCTRL preset; drawn |
| bank | fixed antiparallel 20.5 um MIM pair, 15 MIM-switch-MIM units in binary groups placed common-centroid in one column (bits 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3), LP and LN mirrored, switch drivers with a precharge pulse of 2 to 3 ns, 2/0.15 plate pull-downs, lvt precharge PMOS to VPLATE and 185 kohm plate resistors; drawn |
| fine | 30 equal units of two 3.5 um MIMs, a 4.8/0.15 lvt switch driven from its T pin, one pull-down and a hold path of two 94 kohm resistors that an lvt PMOS opens while the unit is on; typed out by `spice/fine.py` |
| detector | two AC-coupled NMOS followers of two 4/0.15 units each on a 1.6 pF hold capacitor, their supply switched by EN, 40 uA discharge switched at its drain, reset switch, replica follower of two units at 60 uA |
| erramp | two-stage Miller amplifier, lvt PMOS input pair, tail sources and mirror loads of nine units a side, 1.2 pF Miller capacitor, 68.2 dB, 4.77 MHz and 55 uA at tt (ea_ac bench); while disabled the mirror nodes and the Miller capacitor's plate are held at their operating voltages from copies of the IBIAS diode, until its output switch closes |
| squarer | 100 fF coupling capacitor, self-biased lvt inverter with a poly feedback resistor, two more stages, clock gate on RUN and a 16/10 driver, matched dummy on LN; the gate's output is the prescaler's tap |
| prescaler | input buffer on the squarer's tap, four true-single-phase-clock divide-by-two stages held low from 1.8 to 4.2 ns after RUN falls (an edge in flight completes first), CLKDIV driver |
| clkmon | 240 fF ramp capacitor charged by 2.2 uA from four PBIAS units in series and discharged after each CLKDIV edge, pulled to VDD while the internal enable is low, inverter chain to NOCLK |
| swing | swing detector: three 2/0.5 NMOS rectifiers a side, AC-coupled to LP and LN through 50 fF with their gates at a replica's VGS, against six PBIAS units and a quarter unit of hysteresis; its output RUN, gated by the internal enable, holds the squarer's clock gate and the prescaler |
| bias | IBIAS input diode, NMOS reference and NBIAS always on, bias sense (a copy of the input diode against 200 kohm) that holds the internal enable low without bias current, PBIAS from its own 80 uA diode gated by the internal enable, VCTRL preset sink of 22 uA plus 1.5 uA a trim code, VPLATE from a 64/0.5 lvt diode at 80 uA |

## Layout

The core's three cells are drawn by short Magic Tcl scripts in `layout/` from the PDK's device
generators, wired at set coordinates. `make layout` writes their GDS into `build/layout/`. Each cell has
its own configuration of kind analog (`signoff/pair.toml`, `signoff/tail.toml`, `signoff/bank.toml`)
with zero DRC errors in KLayout's and Magic's rules, an LVS match, and one row on the cell alone. The
coil stays outside the core.

| cell | area | wiring capacitance | row on the cell alone |
|---|---|---|---|
| pair | 589 um2 | 151 fF | gm per device at 3.32 mA of tail, at least 20.12 mS (3 x 2/Rp at code 0; 20.72 mS) |
| tail | 2279 um2 | 398 fF | tail current at VCTRL = 0.3 V, at least 9 mA (12.41 mA at ss_hot) |
| bank | 20655 um2 | 1586 fF | tank resistance at codes 0 and 15, at least 150 ohm (**142.2 ohm at ss_hot, code 15, pending**; 175.2 ohm at ff_hot) |

The bank's wiring capacitance includes about 460 fF that Magic's sky130 rules count across the MIMs as
metal4 to metal3 overlap on top of the devices themselves. It is listed as a tool item in
`signoff/pending`.

![Pair](doc/layout_pair.png)
![Tail](doc/layout_tail.png)
![Bank](doc/layout_bank.png)

The sequencer is placed and routed by `make flow` (`flow/config.mk`, `flow/trimseq.sdc`) on a 100 x 100 um
die: 413 cells, 4523 um2 of cells at 40% utilisation. The flow bench checks the final GDS with the kit's
KLayout deck, the antennas with OpenROAD, and the layout against the netlist by Magic's extraction in
Netgen, and runs the testbench on the routed netlist with the kit's cell models.

![Sequencer](doc/layout_trimseq.png)

## Using the project

The sign-off command `signoff` is a tool that the project needs. It is installed on the project's
machines and is not part of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off.
A run that ends `SIGNOFF OPEN` has every failure on the pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make sim` | start-up of the whole circuit at the typical corner and code 8, prints its figures and writes `doc/startup_tt.png` |
| `make test` | the measurement code's and the model's tests, the Verilator check, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `make layout` | the GDS of pair, tail and bank from their Magic scripts, into `build/layout/` |
| `make logic` | the sequencer's testbench on the RTL in Icarus |
| `make verilator` | the model and the sequencer's testbench in Verilator, against Icarus |
| `make flow` | the sequencer through OpenROAD-flow-scripts into `build/flow/`, its checks, and `doc/layout_trimseq.png` |
| `make crossings` | every block bench, then the start-up at codes 0 and 15, at the five crossings; the lost bias and the stopped tank at the four CI corners and the crossings, and the swing detector and the stopped tank with mismatch (outside CI) |
| `make sweep-warp` | the sweep at tt with a 5 ps step beside the CI's 20 ps, and each code's difference (outside CI) |
| `make plots` | the layout pictures in `doc/` (outside CI, needs KLayout) |
| `make curves` | the datasheet's frequency, settling and spectrum curves in `doc/` (outside CI) |
| `make model-params` | the model's parameter files `model/params/CORNER.par` at the four CI corners (outside CI) |
| `make model-sweep` | the model at every code and at -40, 27 and 125 C at each process corner, with its reference steps (outside CI) |
| `make cosim` | the sequencer's RTL at one step each 50 ns at SSC 1 (DWELL 2, READY after 8) for the whole-circuit benches' d_cosim, into `build/cosim/` (before `signoff sim` of sscstep or tankstop) |
| `signoff sim signoff/purtone.toml BENCH --corner tt` | one bench at one corner while designing |

`.ci/run` installs what the tests use and runs `make test`. Python 3 with NumPy is needed for the
measurement script, Matplotlib for the plots, Icarus Verilog 12 or later for the model, the sequencer and
ngspice's d_cosim, Verilator 5 for the second simulator's check, Magic with the sky130A PDK under
`PDK_ROOT` (default `/opt/pdk`) for the layout, and OpenROAD-flow-scripts under `FLOW_HOME` with Yosys,
OpenROAD, KLayout and Netgen for the sequencer's flow.

## Verification

Every bench is a plain ngspice deck in `benches/`. The whole-circuit benches (`startup`, `sweep`,
`refstep`, `codestep`, `finestep`, `pnoise`, `biasloss`, `tankstop`) include the top cell, with the fine trim pins tied low where the
bench does not step them. The transient ones run with KLU and device bypass, which give the same figures
within 0.2% in two thirds of the time. Block benches drive their block from the bias
block itself where it has one. Pins are driven through real source impedances (digital
inputs with 100 ps edges through 50 ohm, the supply through 0.2 ohm, VREF and VBD through 1 kohm), and CLK
drives 50 fF. ngspice has no transient noise, so the start-up benches drive a seeded trrandom
differential current across LP and LN for the whole run. It stands in for device noise at the tank's
thermal level, 8 pA per root hertz for 250 ohm.

`benches/measure.py` reads the waveforms that the startup, sweep, refstep, codestep, finestep,
prescaler, finetran, tankstop and biasloss decks write and prints their figures. Its tests are in `tests/test_measure.py`.
`benches/finestep.sp` and `spice/fine.spice` are typed out by `scripts/finestep_deck.py` and
`spice/fine.py`, and `tests/test_decks.py` and `tests/test_fine.py` check that the committed files are
current.

The `model` bench is one command, `benches/model.py`, that runs the block decks (tank, pairgm,
tailiv, pairsat, detector, ea_ac, ea_loop, preset) at the corner through the sign-off's header and netlist, writes the
model's parameter file, runs the model in Icarus at codes 0, 8 and 15, runs the transistor start-up at
the same codes, and prints the worst amplitude error. The `model_loop` bench is the same without the
transistors, for the model's loop margin. The model and the fitting code are tested in
`tests/test_model.py`: the envelope's growth below saturation against exp(t (gm/2 - 1/Rp)/(2C)), a
fixed tail against (2/pi) I Rp, the loop's settled point and phase margin against a hand calculation,
and missing or garbled parameter files.

The phase noise figure is an estimate from .noise, with the loop opened at the settled VCTRL and the
tank shorted through a noiseless 1 ohm, taken through Leeson's tank response. It leaves out the pair's
switching and the tail noise that the pair mixes up.

Five planted faults in `tests/faults/` are patches that `signoff run` applies to a copy and must see
fail: a one-unit replica follower (the detector_balance row, 0.454 to 0.499 V against 0.558 to 0.642 V),
a unit-order typo in the pair's layout that gives one device seven units and the other five (LVS of the
pair), the Miller capacitor drawn at a tenth of its size (the model's loop margin at code 0, -12.9 to
2.1 deg against 50 deg), a fine unit's switch drawn at a tenth of its width (the fine unit's Q row, 2.2
to 6.5 against 20), and the clock monitor wired to the EN pin instead of the internal enable, so that a
lost bias leaves NOCLK low (the noclk_after_loss row, which reads the run's 420 ns after the loss against
400 ns at ss_cold and ss_hot); the figures are from the faults check of CI's `signoff run`. The Miller
capacitor fault also takes the amplifier's own unity-gain margin to 16.1 to 36.6 deg, below its 60 deg
row at every corner (`signoff sim` of ea_loop on a patched copy, on the circuit of commit 824f2c9, whose
amplifier is this release's).

The corners in CI are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high), ss_hot (1.62 V, 125 C,
res and cap high, where the tank is lossiest and the loop slowest) and ff_hot (1.98 V, 125 C, res and cap
low). Mismatch runs use 8 fixed seeds at every corner. The codestep bench steps all four trim bits at once
from code 7 to 8 and back while running, at ss_cold, ss_hot and ff_hot, and the finestep bench steps the
fine code one unit each 50 ns from 15 to 30 and, in a second run beside it, from 30 to 15, at coarse code
8, at ss_cold and ff_hot, from bench sources in place of the sequencer. Every simulation runs with
`itl1=400`, because KLU's gmin stepping can end on a false operating point of the whole circuit (note on
a false operating point with KLU).

The safe states have two whole-circuit benches at code 8. The tankstop bench steps VREF to VBD at 120 ns
with EN high, keeps the noise source running, and steps VREF back at 330 ns; it reads NOCLK's rise after
the swing falls below 0.1 V and counts the CLK and CLKDIV pulses that miss 10% or 90% of VDD once the swing
is below 0.45 V, above the swing detector's highest hold threshold. The biasloss bench takes IBIAS to zero
at 120 ns with EN high, or leaves it missing from the start, and reads the highest swing after the loss
and when NOCLK rises for good; it runs 420 ns past the loss, so that a NOCLK that never rises reads above
its 400 ns row. Each runs in CI at the two corners where its figures are worst (the rows give the
reasons), and at every corner and crossing in `make crossings`. The swing bench drives the swing detector
alone with a tank swing ramped up and down at 2.5 mV/ns and falling at 10 mV/ns, and reads the swings at
which it releases and holds the clock.

The crossings of the supply, temperature and passive ranges run outside CI with `make crossings`, from
`signoff/crossings/purtone.toml`: ss at 125 C and 1.62 V with the passives low (with them high it is the
CI corner ss_hot), ff at -40 C and 1.62 V, and ff at 125 C and 1.62 V, each with its process's own passive
corner and with the opposite one. Their results are in
`doc/records.rst`.

`.ci/run` on a clean clone of commit 4fcf8b1 took 23 min 48 s on 8 cores with the machine to itself (load
under 1 when it started): the purtone configuration's spec check 1036 s and its faults 301 s. A time is
good to a few minutes between days: the run of commit 3bd7032, whose system bench ran SSC 3 for 1950 ns
(818 s of one core at ff_hot), took 29 min 31 s, and the same decks took 11288 core-seconds in the run of
commit 11dfed0 against 7906 in that of bb435d8. The heaviest benches, in core-seconds of one ngspice thread
a run (`scripts/ci_budget.py build/signoff/purtone`; every bench is in `doc/records.rst`):

| bench | runs | core-seconds | longest run (s) |
|---|---|---|---|
| startup | 108 | 2898 | 44 |
| finestep | 4 | 695 | 191 |
| sweep | 4 | 627 | 162 |
| refstep | 8 | 585 | 84 |
| model | 4 | 582 | 152 |
| sscstep | 2 | 491 | 304 |
| model_loop | 4 | 309 | 79 |
| tankstop | 2 | 277 | 140 |
| biasloss | 4 | 238 | 62 |
| codestep | 3 | 170 | 59 |
| pnoise | 4 | 141 | 38 |
| flow | 1 | 92 | 92 |
| spectrum | 4 | 25 | 9 |
| logic | 1 | 4 | 4 |
| all | 338 | 7627 | 304 |
