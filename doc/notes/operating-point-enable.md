# A false operating point with the internal enable halfway

`make crossings` on the circuit with the bias sense gave no start-up figures at ff, -40 C and 1.62 V with
the passives low, code 15: VCTRL sat at 1.19 V before EN against 0.90 V on the earlier circuit, rose to
1.58 V 20 ns after EN, and the tank started only about 125 ns after EN, so the reading window at the end
of the run still moved by 198%. The run's operating point had failed dynamic gmin stepping and ended true
gmin stepping on a false point: the internal enable sat at 0.51 V and its complement at 1.07 V with EN
low, and IBIAS at 1.55 V. The transient then started from that state, and the preset loop had not
recovered by the time EN rose. The sign-off corners found the right point in every run.

The internal enable is new: a NAND of EN and the bias sense, and an inverter. A deck that gives its two
outputs their EN-low values as a nodeset lets dynamic gmin stepping converge on the right point there
(VCTRL 0.903 V, as on the earlier circuit); source stepping in place of gmin stepping found it too. The
whole-circuit decks that start with EN low now carry the nodeset. It is a hint for the operating point
only, and the circuit is unchanged.

Shown by a copy of the startup deck that prints the operating point, run with `signoff sim` at
ff_cold_1v62 and code 15 from `signoff/crossings/purtone.toml`.
