# Fine unit Q at 125 C and 1.62 V

With a 4.2/0.15 nfet_01v8 switch the fine unit's Q with its switch on was 36.6 to 44.7 over the CI
corners, but 20.55 at ss, 125 C and 1.62 V, at the fine_unit_q row's limit of 20. Mobility at 125 C and
1.62 V of gate drive both cost on-resistance there. Three switches were run at the CI corners and the
crossings with the fineunit bench:

| switch | Q at ss, 125 C, 1.62 V | off share over the CI corners | off share, ss, 125 C, passives low |
|---|---|---|---|
| nfet_01v8_lvt, 4.2/0.15 | 20.7 | 15.6 to 15.7% | 18.2% |
| nfet_01v8_lvt, 4.5/0.15 (earlier unit) | 22.1 | 16.0 to 16.2% | 18.8% |
| nfet_01v8_lvt, 5/0.15 | 24.6 | 16.7 to 17.0% | 19.7% |

The 4.5 um lvt switch was kept at first. At ss, 125 C and 1.62 V the tank at code 15 had 140.8 ohm with
the fine bank off and 135.6 ohm with all 30 units on, against 143 ohm for the coarse bank alone, the
crossing that the coarse bank's own pending item records.

When the precharge followers and the second pull-down left the unit, the same switch gave a Q of 21.0
there (22.1 before). The path that went away is most likely the followers', whose gate was high while
the unit was on. Putting the second pull-down back left the Q at 21.0. The switch is now 4.8/0.15,
which restores the margin and still keeps less off capacitance than the earlier unit:

| unit | Q at ss, 125 C, 1.62 V | off share over the CI corners | off share, ss, 125 C, passives low |
|---|---|---|---|
| earlier unit, 4.5/0.15 | 22.1 | 16.0 to 16.2% | 18.8% |
| present unit, 4.5/0.15 | 21.0 | 14.9 to 15.1% | 17.4% |
| present unit, 4.8/0.15 (as built) | 22.4 | 15.4 to 15.6% | 18.0% |

Over the CI corners the unit's Q is 40.5 to 55.2. A tenth of the switch width, 0.48 um, is still above
the kit's 0.42 um minimum, which the fine_switch_narrow fault needs.

Shown by `signoff sim signoff/crossings/purtone.toml fineunit finesweep` at the crossings and the CI
corners, with each switch in turn in the fine unit, and with `--schematic` for the present unit.
