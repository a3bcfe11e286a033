# Fine unit plate hold path

The plate bias comes from a diode-connected lvt PMOS with a 10 uA sink. A load drawn from VPLATE
lowers it by about 6 mV a microampere at first: 20 uA takes it from 1.267 to 1.143 V at tt (0.888 to
0.787 V at ss_cold, 1.684 to 1.533 V at ff_hot) and 100 uA to 0.907 V at tt. A hold resistor of 94 kohm
from each plate straight to VPLATE would draw about 13 uA a plate from every unit that is on, since its
plates sit at VSS, and several hundred microamperes with all 30 units on. The off capacitance of every
coarse and fine unit would then change with the fine code. The hold resistors of a unit therefore end
on a node that a 1/0.35 lvt PMOS, gated by T itself, connects to VPLATE only while the unit is off. The
whole bank draws 0.02 nA from VPLATE at tt and 45 nA at ff_hot with all units on (fineunit,
iplate_on_na).

The kit's res_high_po model puts half of the resistor's body capacitance (0.106 fF/um2) on each
terminal, so the length sets the plate capacitance as well as the loss. With the first unit (3.4 um
MIMs, a 4/0.15 switch) the fineunit bench gave at tt:

| resistor | off share | Q of the off unit |
|---|---|---|
| 0.35/50 | 14.8% | 3.2 |
| 0.35/100 | 17.0% | 7.8 |
| 0.35/200 | 21.5% | 21.8 |
| 0.35/400 | 29.1% | 71.7 |

The 100 um resistor stays. The resistors also bring each plate back to VPLATE after turn-off, with no
precharge (see the note on turn-off). With all 30 units off the bank adds 60.9 fF at tt, 71.0 fF at
ss_cold and 51.6 fF at ff_hot (fineunit, cbank_off_ff), and the tank at code 15 has 187.9, 185.8 and
180.5 ohm (finesweep, rp_c15_off_ohm, coarse bank schematic).

Shown by `signoff sim signoff/purtone.toml fineunit --corner tt` with each resistor length, by a DC
sweep of a load current on the bias block's plate diode (a deck that was not kept), and by
`signoff sim signoff/purtone.toml fineunit finesweep --schematic --corner tt,ss_cold,ff_hot` on the
present unit.
