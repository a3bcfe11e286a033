# Purtone

Purtone is a 2.0 GHz crystal-less LC clock source for a SKY130 microcontroller. A cross-coupled NMOS pair
on an NMOS tail mirror drives a tank made of a lumped 2 nH centre-tapped coil (Q = 10, outside the core) and
a 4-bit binary MIM trim bank. An automatic amplitude control loop holds the differential tank swing at
0.6 V peak across trim, process and temperature: a full-wave source-follower peak detector and a matched
replica follower feed a two-stage Miller error amplifier, whose output VCTRL sets the tail current. A
self-biased inverter squarer, AC-coupled from one tank node, delivers the CMOS clock. The references, the
bias current and the trim bits come from pins.

```
                 VDD (centre tap)
                      |
               +----[coil]----+
            LP |              | LN
   +-----------+--[pair]------+-----------+
   |           +--[bank]------+           |
   |           |   TRIM0..3   |           |
   |           +-----+--------+           |
   |                 |  tail node         |
   |             [tail mirror]<--VCTRL----+-------------+
   |                 |                    |             |
   |                VSS          [detector + replica]  [erramp]
[squarer]--> CLK                   VDET, VREP --------->|
 (dummy input stage on LN)        VBD, VREF  IBIAS -> [bias]
```

## Results

All figures come from the schematic with estimated wire loads, in the `signoff run` of `.ci/run` on a
clean clone of the circuits, benches and configuration as committed here (SIGNOFF OPEN, 28 of 29 rows
met). The worst value is
over the three CI corners, tt, ss_cold and ff_hot, and the mismatch rows over 8 seeds at tt. The model's
row is open because the model is not built yet.

| row | limit | worst | where |
|---|---|---|---|
| CLK cycles per tank cycle, code 8 (clock_tt, clock) | 0.99 to 1.01 | 1.000 | every corner |
| frequency at code 0 | at least 2.1 GHz | 2.199 GHz | ss_cold |
| frequency at code 15 | at most 1.9 GHz | 1.806 GHz | ff_hot |
| smallest drop from one code to the next | at least 0 | 24.9 MHz | ss_cold |
| settled amplitude, codes 0, 8, 15 | 0.5 to 0.7 V | 0.570 to 0.633 V | ss_cold code 0, ff_hot code 15 |
| settled amplitude with mismatch | 0.5 to 0.7 V | 0.540 to 0.649 V | tt, 24 runs |
| settling after enable | at most 200 ns | 108.5 ns | ff_hot code 0 |
| overshoot after a 20 mV rise of VREF | at most 15% | 3.5% | ss_cold code 15 |
| overshoot after a 20 mV fall of VREF | at most 15% | 4.1% | ss_cold code 15 |
| CLK duty cycle into 50 fF | 45 to 55% | 46.9% | ss_cold code 0 |
| CLK duty cycle with mismatch | 45 to 55% | 49.4 to 51.5% | tt, 24 runs |
| supply current at 1.8 V, 27 C | at most 12 mA | 6.44 mA | tt code 15 |
| error amplifier phase margin, unity gain | at least 60 deg | 89.8 deg | ff_hot |
| squarer start-up at 2.46 GHz, 0.25 V peak | at most 200 ns | 6.5 ns | ss_cold |
| model against transistors | at most 10% | not built | open |
| phase noise at 1 MHz, .noise estimate (stretch) | at most -110 dBc/Hz | -120.7 dBc/Hz | ff_hot |

The project's own rows hold the clock at codes 0 and 15 (1.000), the coil's Q from 1.6 to 2.5 GHz at
27 C (9.91 to 10.09), the tank resistance at codes 0 and 15 (at least 179.9 ohm), the bank unit's Q with
its switch on (at least 22.8) and the capacitance an off unit keeps (at most 7.0%), the tail current at
VCTRL = 0.3 V (at least 9.02 mA), the detector's hold time constant (at most 3.50 ns) and balance point
(0.583 to 0.629 V), the amplifier's gain (at least 63.6 dB), the VCTRL preset against its settled value
(at most 142 mV), and the squarer's duty at the ends of the tank's range (48.3 to 50.4%). The runs kept
outside these rows are in `doc/records.rst`.

![Start-up at tt and code 8](doc/startup_tt.png)

The figure shows the differential tank voltage and its envelope after EN rises at 5 ns, at tt and code 8,
from the schematic (`make sim`). The dashed lines are the 0.5 to 0.7 V amplitude window.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | centre tap and all blocks |
| EN | input | CMOS | enable, active high |
| TRIM0 to TRIM3 | input | CMOS | binary trim code, TRIM3 is the MSB, code 0 is the highest frequency |
| VREF | input | 1.275 V | amplitude reference, drives the replica gate only |
| VBD | input | 1.1 V | detector gate bias, through the detector's bias resistors |
| IBIAS | input | 10 uA sunk | bias current |
| CLK | output | CMOS | clock, specified into 50 fF |

VREF and VBD take one value each at every corner. Their difference, 0.175 V, was chosen once at the
typical corner with the detector bench, so that the loop settles at 0.6 V differential peak.

## Blocks

Each block is one hand-written SPICE subcircuit in `spice/`. The top cell `purtone` connects the blocks
and carries the estimated wire loads of the long nets.

| cell | contents |
|---|---|
| coil | 2 nH centre-tapped coil model with series metal loss (aluminium temperature coefficient), a skin-effect branch and parallel substrate loss, Q 9.91 to 10.09 from 1.6 to 2.5 GHz at 27 C |
| pair | cross-coupled nfet_01v8, 120/0.15 a side |
| tail | 16-unit lvt PMOS control transistor, 1:8 NMOS mirror of 64/0.5 units, enable clamp, VCTRL preset |
| bank | fixed antiparallel MIM pair, 15 MIM-switch-MIM units in binary groups, switch drivers, plate pull-downs and 185 kohm plate resistors |
| detector | two AC-coupled NMOS followers on a 1.6 pF hold capacitor, 40 uA discharge, reset switch, replica follower |
| erramp | two-stage Miller amplifier, lvt PMOS input pair, 65 dB, 2.8 MHz and 59 uA at tt (ea_ac bench) |
| squarer | 100 fF coupling capacitor, self-biased lvt inverter with a poly feedback resistor, two more stages, EN gate and driver, matched dummy on LN |
| bias | IBIAS input diode, gated PBIAS and NBIAS outputs, ungated preset sink and plate bias |

## Using the project

The sign-off command `signoff` is a tool that the project needs. It is installed on the project's
machines and is not part of this repository. Only a run whose last line is `SIGNOFF PASS` is signed off.
A run that ends `SIGNOFF OPEN` has every failure on the pending list in `signoff/pending`.

| command | what it does |
|---|---|
| `make sim` | start-up of the whole circuit at the typical corner and code 8, prints its figures and writes `doc/startup_tt.png` |
| `make test` | the measurement code's tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |
| `signoff sim signoff/purtone.toml BENCH --corner tt` | one bench at one corner while designing |

`.ci/run` installs what the tests use and runs `make test`. Python 3 with NumPy is needed for the
measurement script, and Matplotlib for the plot of `make sim`.

## Verification

Every bench is a plain ngspice deck in `benches/`. The whole-circuit benches (`startup`, `sweep`,
`refstep`, `pnoise`) include the top cell. Pins are driven through real source impedances (digital
inputs with 100 ps edges through 50 ohm, the supply through 0.2 ohm, VREF and VBD through 1 kohm), and CLK
drives 50 fF. ngspice has no transient noise, so the start-up benches drive a seeded trrandom
differential current across LP and LN for the whole run. It stands in for device noise at the tank's
thermal level, 8 pA per root hertz for 250 ohm.

`benches/measure.py` reads the waveforms that the startup, sweep and refstep decks write and prints their
figures. Its tests are in `tests/test_measure.py`. The phase noise figure is an estimate from .noise, with
the loop opened at the settled VCTRL and the tank shorted through a noiseless 1 ohm, taken through
Leeson's tank response. It leaves out the pair's switching and the tail noise that the pair mixes up.

The corners in CI are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, res and cap high) and ff_hot (1.98 V,
125 C, res and cap low). Mismatch runs use 8 fixed seeds at tt.

Before the corners are closed, each block's shortest bench is run once outside CI at the crossings: ss at
125 C and 1.62 V, ff at -40 C and 1.62 V, and ff at 125 C and 1.62 V, each process also with the opposite
passive corner. The last of these has the highest coil loss with the least headroom. The crossings target
is not built yet and stands in `signoff/pending`.
