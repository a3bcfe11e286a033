# Frequency tail after a trim bit turns off

When a bit turns off, its plates return from VSS to the plate bias through the 185 kohm plate
resistors, with a time constant of about 0.56 us for the MSB. Until they arrive, the off switch's
junctions are less reverse biased and the unit keeps more capacitance. After a step from code 15 to 0
at tt, the frequency reads 0.26% low 0.1 us after the step, 0.17% after 0.5 us and 0.06% after 1 us
(2.2810, 2.2831, 2.2857 GHz, settling at 2.2870 GHz).

Not fixed. The amplitude loop and the clock are not affected, and no row covers the frequency after a
step. A switch that ties each plate net to the plate bias for some tens of nanoseconds after its bit
turns off would remove the tail without adding tank loss. It matters for the spread-spectrum sequencer
of later work, which steps TRIM while running.

Shown by `make conditions` (cond_trim_settle).
