# Amplitude dip when all four trim bits step at once

The codestep bench steps the code from 7 to 8 and back while the oscillator runs. CLK keeps exactly one
full-swing cycle per tank cycle through both steps, but the differential amplitude leaves the 0.5 to
0.7 V window for a few nanoseconds after the 7 to 8 step: it falls to 0.454 V at ss_cold and 0.481 V at
ff_hot. After the 8 to 7 step it falls to 0.544 V and 0.537 V. While the loop restores it, the envelope
rises once to 0.702 V at ss_cold and 0.674 V at ff_hot, and it is back within 10% of its settled value
within about 10 ns.

The cause is the order in which the bits change. Bits 0 to 2 open within 100 ps of their gates falling,
but the eight bit 3 switches cannot conduct until their plates leave the off bias. The plates sit near
VDD - 0.65 V, so a gate at VDD has almost no drive, and the 1/0.15 plate pull-downs take 1.5 to 2 ns to
bring the 276 fF plates to VSS. For that time the bank is near code 0 with bit 3 half on. One tank cycle
runs at 2.148 GHz at ss_cold against 1.868 GHz before the step (2.322 against 2.055 GHz at ff_hot), and
the loss of the half-on switches and the charge that they share take the amplitude down by about a
quarter. The bits that were turned off keep their plates near VSS until the 185 kohm resistors charge
them (about 55 ns), so their plates swing below VSS at first and the off switches conduct weakly.

The steady-state rows are not affected. A trim sequencer that steps codes while running needs either
make-before-break sequencing (turn the new bits on a few nanoseconds before the old ones are turned
off) or stronger plate pull-downs and switched pull-ups to the plate bias. Neither is built yet.

Shown by the codestep bench in the `signoff run` of `.ci/run` (ss_cold and ff_hot, extracted core), and
by a copy of the deck that saves the bank's gate and plate nodes.
