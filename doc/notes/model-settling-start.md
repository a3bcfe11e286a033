# Model settling once the start winds the tail up

After the start-up repairs for the slow hot corner, the transistors settle at code 0 by the decay of a
start-up peak of 0.70 to 0.75 V (tt, ss_cold, ff_hot), which the amplifier winds up while the oscillation
grows from noise. The model's peak comes earlier, since its oscillation grows from the moment of enable with
the tail already at its table current, and decays faster. Its settling at code 0 fell to 0.54 to 0.65 of the
transistors' at those three corners, against the own row's 0.67 to 1.5 (1.08 at ss_hot).

Three changes to the model were run on parameter files from block runs at every corner, and none held all
four corners inside the row. The detector's level at zero swing, added to its table, cut the error that the
model winds up on and brought the ratio down to 0.29 to 0.57. A ramp of the tail current over 5 to 14 ns
after enable, longer than the 2.3 to 2.6 ns that the tail block takes to reach 63%, gave 0.59 to 1.60, with
ss_hot rising past 1.5 before tt and ff_hot reached 0.67. Scaling the pair's small-signal transconductance by
0.6 to 0.9, with and without the ramp, gave 0.58 to 1.91 in the same pattern. The model's start is kept as it
was, and the row stands in the pending list with these attempts.

Shown by the model bench at the four corners and by the model rebuilt with each change in turn and run on
those parameter files at code 0.
