# Duplicate time points from a static run

The biasloss bench with IBIAS missing from the start leaves the circuit static, so the transient runs at
its 20 ps limit and ends on a last step of a few femtoseconds. wrdata prints time with 11 significant
digits by default, so the last two rows carried the same time and the measurement rejected the file as a
time axis that does not increase. The oscillating runs never hit this, because their steps vary.

The biasloss and tankstop decks set `numdgt=15` before wrdata. The measurement keeps its check, since a
time axis that does not increase is otherwise the sign of a garbled file.
