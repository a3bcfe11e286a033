# Fine unit simulation cost

With the fine bank in the top cell, every whole-circuit run carries its 30 units. The earlier unit had
11 transistors, 3 MIMs and 3 poly resistors (a two-inverter gate buffer, the switch, two pull-downs, the
hold PMOS and resistors, and a precharge of three lvt followers with an RC delay). A 100 ns start-up at
tt took more than twice as long with the bank as without it. The unit now has 3 transistors, 2 MIMs and 2
poly resistors:

| device | size | gate | function |
|---|---|---|---|
| XCA, XCB | 3.5 x 3.5 um MIM | | unit capacitors, 26.6 fF a side |
| XMS | nfet_01v8_lvt 4.8/0.15 | T | switch |
| XMD | nfet_01v8 0.42/0.15 | T | pull-down of one plate, the other through the switch |
| XMH | pfet_01v8_lvt 1/0.35 | T | connects the hold resistors to VPLATE while the unit is off |
| XRA, XRB | res_high_po 0.35/100 | | 94 kohm hold of each plate |

T drives the three gates directly, with no buffer. The pull-down sits on the LP side of even units and
on the LN side of odd units, so the bank loads both nodes alike. The precharge went because the unit's
capacitance settles within a cycle without it (see the note on turn-off), and the switch was widened
from 4.5 to 4.8 um to keep the Q at ss, 125 C and 1.62 V (see the note on the unit's Q there).

## Load on T

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| T input, unit off (fineunit, tin_ff) | 6.8 fF | 6.1 fF | 6.9 fF |
| T input, unit on (fineunit, tin_on_ff) | 8.0 fF | 8.0 fF | 8.0 fF |
| charge over a rising edge, over VDD (finetran, t_load_ff) | 9.9 fF | 8.4 fF | 11.5 fF |

The buffer's input was 1.5 fF. Each T is one flip-flop output of the sequencer, which sees at most
12 fF of unit besides its wire. Noise on the sequencer's ground now
reaches the switch gate, but it couples through the switch's overlap to both plates alike.

## Rows and figures

Schematic runs, with the coarse bank's schematic:

| figure | earlier unit, tt / ss_cold / ff_hot | present unit, tt / ss_cold / ff_hot |
|---|---|---|
| fine_unit_q (fineunit.qon) | 41.3 / 36.6 / 44.7 | 48.5 / 40.5 / 55.2 |
| fine_unit_off (fineunit.off_pct) | 16.1 / 16.0 / 16.2% | 15.5 / 15.4 / 15.6% |
| net step (fineunit.net_ff) | 11.16 / 13.12 / 9.41 fF | 11.36 / 13.34 / 9.59 fF |
| fine_monotonic (finesweep.drop_min_mhz) | 2.264 / 2.217 / 2.322 MHz | 2.288 / 2.239 / 2.346 MHz |
| fine_span_c0 (finesweep.span_lsb_c0) | 1.297 / 1.344 / 1.258 | 1.310 / 1.356 / 1.270 |
| fine_span_c15 (finesweep.span_lsb_c15) | 1.244 / 1.290 / 1.201 | 1.256 / 1.302 / 1.214 |
| bank all off (fineunit.cbank_off_ff) | 64.4 / 75.0 / 54.7 fF | 60.9 / 71.0 / 51.6 fF |
| cycles to settle after turn-off (finetran.off_cycles) | 2 / 2 / 1 | 1 / 1 / 1 |
| cycles to settle after turn-on (finetran.on_cycles) | 1 / 1 / 1 | 1 / 1 / 0 |
| bank supply current, all units off (fineunit.idd_off_na) | 13 / 0.3 / 11245 nA | 0.03 / 0.04 / 0.15 nA |

The bank's all-off capacitance is differential. At the six crossings the present unit gives a Q of at
least 22.4, an off share of at most 18.0% and spans of at least 1.251 and 1.199 coarse LSB.

## Run time

A copy of the startup deck cut to 100 ns, with its end-of-run measures and waveform file removed, was
run with `signoff sim CONFIG cost --schematic --corner tt --samples 0 --at code=8` and timed with
/usr/bin/time, in a scratch configuration beside signoff/purtone.toml. The third case used a copy of
the top cell without XFINE. The machine was shared, so each case ran four times in turn:

| top cell | wall time, four runs | median |
|---|---|---|
| earlier fine bank | 84.4, 88.6, 91.3, 92.3 s | 90.0 s |
| present fine bank | 42.9, 52.3, 53.4, 55.1 s | 52.9 s |
| no fine bank | 28.5, 31.1, 37.4, 47.4 s | 34.3 s |

In each round the bank added 37 to 61 s before and 8 to 21 s now. A further run in a quiet
period with the hold resistors deleted (not a working bank) took 39.8 s, against 42.9 s in the
quietest round, so most of what remains is the 90 transistors.

## Designs not kept

| unit | transistors | passives | why not |
|---|---|---|---|
| followers from VDD gated by VPLATE as precharge, hold resistors kept | 6 | 2 MIMs, 2 resistors | more loss in the second to fourth cycles after turn-off than without them |
| followers from VDD gated by VPLATE as the only hold | 5 | 2 MIMs | one-sided hold that can take the plates above the gate-to-plate limit at ff_hot (see the note on the follower hold) |

Shown by `signoff sim signoff/purtone.toml fineunit finetran --schematic --corner tt,ss_cold,ff_hot`
on each unit and with finesweep on the earlier and the present unit, by
`signoff sim signoff/crossings/purtone.toml fineunit finesweep finetran --schematic` at the crossings,
and by the timed runs above.
