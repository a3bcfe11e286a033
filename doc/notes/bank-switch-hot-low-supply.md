# Bank switch loss at 125 C and 1.62 V

The crossings target runs the bank unit bench at the corners that the CI corners leave out. At ss, 125 C
and 1.62 V the unit's Q with its switch on falls to 14.5 against the own row's 20, and at ff, 125 C and
1.62 V with the passives high it falls to 16.3. The tank bench then gives 143 ohm at code 15 against the
own row's 150 ohm. At ss, 125 C and 1.62 V with the passives low, an off unit keeps 8.3% of its
capacitance against the own row's 8%. The switch is an nfet_01v8 with only 1.62 V of gate drive, and at 125 C its mobility
and threshold both cost on-resistance.

The figure is traded against the capacitance that an off unit keeps, which rises with the switch's
junctions. Three switches were run at the crossings and the CI corners with the unit bench:

| switch | Q at ss, 125 C, 1.62 V | off capacitance over the CI corners | off capacitance, ss, 125 C, passives low |
|---|---|---|---|
| nfet_01v8, 32/0.15 (as built) | 14.5 | 6.8 to 7.0% | 8.3% |
| nfet_01v8_lvt, 32/0.15 | 14.2 | 6.2 to 6.6% | 7.6% |
| nfet_01v8, 40/0.15 | 18.2 | 8.0 to 8.4% | 9.8% |
| nfet_01v8, 48/0.15 | 22.0 | 9.2 to 9.6% | 11.3% |

Only the 48 um switch meets the Q row there, and it misses the 8% off-capacitance row at every CI
corner. The 32/0.15 switch stays. The loss it leaves is within the tail's range: the whole circuit at
ss, 125 C, 1.62 V and code 15 settles at 0.566 V in 136 ns with 6.3 mA of tail, against 10.1 mA
available there. The case stays in the pending list with these three attempts.

Shown by `make crossings` and by `signoff sim signoff/crossings/purtone.toml bankunit` with each switch
in turn in the bank unit.
