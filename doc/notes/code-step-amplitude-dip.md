# Amplitude dip when all four trim bits step at once

The codestep bench steps the code from 7 to 8 and back while the oscillator runs. CLK keeps exactly one
full-swing cycle per tank cycle through both steps, but the differential amplitude falls below the
0.5 V limit for about 3 ns after the 7 to 8 step: to 0.420 V at ss_cold and 0.467 V at ff_hot. After
the 8 to 7 step it falls to 0.524 V and 0.544 V. The loop restores 0.57 to 0.64 V within 10 ns.

The cause is the order in which the bits change. Bits 0 to 2 open within 100 ps of their gates falling,
but the eight bit 3 switches cannot conduct until their plates leave the off bias. The plates sit near
VDD - 0.65 V, so a gate at VDD has almost no drive, and the 1/0.15 plate pull-downs take 1.5 to 2 ns to
bring the 276 fF plates to VSS. For that time the bank is near code 0 with bit 3 half on. One tank cycle
runs at 2.13 GHz (ss_cold) against 1.86 GHz before the step, and the loss of the half-on switches and
the charge that they share take the amplitude down by 27%. The bits that were turned off also keep
their plates near VSS until the 185 kohm resistors charge them (about 55 ns), so their plates swing
below VSS at first and the off switches conduct weakly.

The steady-state rows are not affected. A trim sequencer that steps codes while running needs either
make-before-break sequencing (turn the new bits on a few nanoseconds before the old ones are turned
off) or stronger plate pull-downs and switched pull-ups to the plate bias. Neither is built yet.

Shown by `signoff sim signoff/purtone.toml codestep --corner ss_cold` (and ff_hot), with the bank's gate
and plate nodes saved in a copy of the deck.
