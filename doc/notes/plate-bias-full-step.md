# Plate bias after a full trim step

In `make conditions` the case that steps the trim code from 0 to 15 at 200 ns and back at 600 ns (tt,
extracted core) keeps CLK at one cycle per tank cycle, but after the step back bit 3's plates sit at
0.30 V 100 ns later and at 0.76 V 400 ns later, against 1.25 V of plate bias before the step, and the
frequency still reads 0.13% low at 1 us (2.2913 against 2.2942 GHz). The codestep bench, where bit 3
turns off while bits 0 to 2 turn on, reads the frequency back within 0.05% 100 ns after its step.

Likely cause, not yet confirmed by a run that saves VPLATE through the step: the precharge pulses of all
four bits draw their plates' charge from VPLATE at once. VPLATE carries about 1.8 pF of its own, and the
plates of all fifteen units, both sides, are several picofarads at VSS, so charge sharing pulls VPLATE
far down, and the 80 uA diode and the 185 kohm plate resistors then recharge VPLATE and the plates over
hundreds of nanoseconds.

Not fixed in this issue. A VPLATE source that can deliver the charge (a larger reservoir capacitor, or a
follower that sources milliamps during the pulse) is the repair to try; until then the datasheet says
that a step of all bits at once is not for use while the clock is in use.

Shown by `signoff sim signoff/conditions/purtone.toml cond_trim --corner tt --samples 0`.
