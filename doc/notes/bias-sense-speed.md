# Bias sense: the tank grew while a slow sense waited

The bias sense compares a copy of the IBIAS diode against a resistor, and the internal enable falls when
the copy's current drops below the resistor's share. In the first cut the resistor was 250 kohm, and the
swing detector took its twelve current units from IBIAS as well. When IBIAS stepped to zero with EN high,
the IBIAS node, with about 20 gate units on it and only the diode's own decaying current to charge it,
took 10.5 to 16.5 ns to bring the copy below the trip point. Meanwhile PBIAS and NBIAS collapsed, the
amplifier pulled VCTRL down and the swing rose to 0.787 V at tt and 0.831 V at ss_cold against the
0.8 V of the swing_after_loss row.

The swing detector now takes its units from PBIAS, which only needs to be on while the IP is enabled, so
IBIAS carries seven gate units again, and the resistor is 200 kohm, which trips at 3 to 6 uA, still below
the lowest operating IBIAS of 8 uA. The internal enable then falls 5.9 to 9.9 ns after the loss, the swing
peaks at 0.658 to 0.726 V and NOCLK rises 7.8 to 14.6 ns after the loss at the four corners. The clock
monitor's pull-up on the ramp was widened from 0.42 to 1 um at the same time, which took its share from
up to 9 ns to under 5 ns.

Shown by the biasloss bench with `signoff sim signoff/purtone.toml biasloss --corner tt,ss_cold,ss_hot,ff_hot`,
on the schematic of each version with the core extracted.
