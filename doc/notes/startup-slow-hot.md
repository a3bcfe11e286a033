# Settling at the slow hot corner

At ss, 125 C and 1.62 V with the passives high (ss_hot), code 15, the startup bench read no amplitude:
the envelope still rose by 2.4% in the reading window. A 400 ns run settled at 0.608 V in 215 ns against
the 200 ns limit, and within 2% only after 328 ns. Code 0 took 115 ns. The tail started at 2.7 mA against
6.8 mA settled, and the loop then raised it with a time constant near 140 ns. Copies of the startup deck that
ran 400 ns and wrote VCTRL, VDET, VREP, PBIAS and the amplifier's nodes X, Z, M and G showed four causes.

| cause | seen at ss_hot, code 15 | fix |
|---|---|---|
| the Miller capacitor's X plate was preset with X, at the loads' VGS at 5 to 15 uA, 115 mV below the VGS that the second stage needs for its 40 uA load | VCTRL rose from 0.86 V to 1.01 V in the 10 ns after enable, so the tail fell to 2.7 mA and the oscillation started only after 50 ns | a switch opens the capacitor from X while disabled, and its plate is held at the VGS of one finger of the driver at a quarter of its current, from a copy of the IBIAS diode |
| the mirror nodes were preset by a 0.42/1.2 pmos at 5 to 15 uA, below the first stage's 10 uA a side, and the nine-unit diode then took 30 ns to charge | the output side sank too little, X rose, and the loop wound the tail up by 40 to 90 mV of VCTRL at every corner once the first cause was mended, which lifted the start-up peak to 0.78 V at ff_hot | two copies of the IBIAS diode feed the mirror nodes the first stage's own 20 uA |
| the preset unit was a plain diode, with 0.4 to 0.8 V less drain voltage than the control units at ff and slightly more at ss_cold | at VCTRL preset the tail gave 1.85 mA at ss_cold and 2.82 mA at ff_hot against 2.18 mA meant (code 0), so no one preset current suited both corners | the preset units' drains sit on a 1/16 copy of the mirror's reference diode, near the control units' drain voltage, and a mirror returns their current to IPRE; the tail at preset is now within 4% of 128 times IPRE at every corner |
| sixteen control units ran in strong inversion at ss_hot, with a transconductance of 1.8 per volt of the tail current at 6.8 mA against 6.7 at ss_cold, code 0 | the slowest loop of all corners, crossing near 1 MHz in the model | 32 control units (3.1 per volt at ss_hot), and the Miller capacitor cut from 1.8 to 1.2 pF |

The preset sink then grew by 1.3 (22 uA at code 0, 44 uA at code 15), which starts the tail at 0.7 to 0.95 of
the current that each code settles at. Settling within 10% of the final amplitude is now 15 to 67 ns at every
corner and code, and within 2% 68 to 124 ns, with the core extracted. The start-up peak is at most 0.766 V
(ff_hot, code 15). The remaining overshoot comes from the error that the amplifier integrates while the
oscillation grows from noise.

Two things did not help. A capacitor from EN to VCTRL sized to cancel the kick of the control units' drains
moved VCTRL 43 mV the other way at ff_hot. 48 control units gave ss_hot more speed but raised the overshoot
after a reference step at ss_cold, code 0, from 6.3 to 10.1%.

Shown by `signoff sim` of the startup deck's 400 ns copy at tt, ss_cold, ss_hot and ff_hot, codes 0, 8 and
15, and by a bench that reads the tail current at the preset VCTRL with the tail node at 0.5 V.
