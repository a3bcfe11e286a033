# Model settling once the preset is below the settled current

After the VCTRL preset was set below the current that each code settles at, the model's settling at code 0
fell to 12.5 ns at ss_cold and 8.1 ns at tt, against 80.5 and 33.6 ns for the transistors, so the own row
model_settling (0.67 to 1.5) failed at both corners. A copy of the startup deck that writes VCTRL, the
amplifier's inner nodes and PBIAS showed why. At ss_cold and code 0 VCTRL rose from its 0.78 V preset to
0.88 V within 5 ns of EN, because the amplifier's PMOS loads come on with PBIAS before its output switch has
closed. The tail fell to about 0.5 mA for some 10 ns, the oscillation started late, and the loop then raised
the current at about 1 mV/ns. The model started from the preset itself.

A stronger pmos charging the output switch's gate (16/0.5 against 16/1) moved the gate 1 ns earlier but
left the kick as it was, so the amplifier was not changed. The model now applies the amplifier's own first
move at enable, which the ea_loop bench measures in its enable copy (first_move_mv: 95 mV at ss_cold, 58 mV
at tt and 4.5 mV at ff_hot with the present amplifier), and integrates from there. With the parameter files
of the design-time runs the model then settled at code 0 in 87.4, 44.4 and 20.8 ns against 80.5, 33.6 and
29.0 ns for the transistors (ratios 1.09, 1.32 and 0.72).

Shown by `signoff sim signoff/purtone.toml model --corner ss_cold,ff_hot` and `model_loop --corner tt`,
and by the model run on their parameter files with a kick line added.
