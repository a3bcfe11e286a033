# Error amplifier: mirror diode too slow to charge after enable

With the mirror load grown to nine 4/2 units a side, the start-up at tt and code 15 settled in 146 ns
against 35 ns before, and the amplitude was still falling at the end of the 250 ns run (0.6455 V
read against 0.633 V). The diode node M, left at VSS while disabled, now carries about nine times
the gate capacitance. After enable it took about 30 ns to charge from the INN side's 10 uA. Until it
did, the output side of the mirror sank nothing, X rose, and VCTRL fell 0.1 V, so the tail current
surged and the amplitude peaked at 0.96 V, 75 ns after enable.

Two presets were tried before the present one. Both mirror nodes held at the load's VGS by a pull-up
and released when EN rose gave 39 ns at tt and code 15, but at ff_hot and code 0 the diode side
discharged before the tail units were on, X fell, the Miller capacitor pulled VCTRL down, and the
start-up peak reached 1.75 V against 1.36 V before. M alone held at the VGS of a 1.4 uA pull-up
(0.46 V) left the slow charge in place (148 ns).

Both mirror nodes are now preset together with a 5 to 15 uA pull-up, and the preset is held until the
second-stage switch gate G rises, which happens as PBIAS comes on. Settling at tt and code 15 is 43 ns
without overshoot, and at ff_hot and code 0 it is 97 ns with a start-up peak of 1.25 V. The pull-up
adds 5 to 15 uA to the disabled supply current.

Shown by `signoff sim signoff/purtone.toml startup --corner tt --at code=15` and `--corner ff_hot
--at code=0`, on copies of the project with each preset, with the startup deck writing VCTRL, X, M
and PBIAS.
