# Fine unit turn-off without a precharge

The fine unit has no precharge. When T falls, the hold resistors lift both plates from VSS to VPLATE,
which takes 10 to 21 ns to come within 50 mV, but the unit's capacitance is within 4% of a step of its
final value from the second tank cycle on. The plate level only moves the junction capacitance of the
switch, which is a small part of what an off unit keeps, once the switch is off.

The finetran bench demodulates the unit's admittance over each tank cycle after T falls at 10 ns. The
table gives the capacitance of the first four cycles, less the final value, in % of the step:

| unit | tt | ss_cold | ff_hot |
|---|---|---|---|
| followers from VDD gated by an RC-delayed gate (earlier unit) | 52, 5.2, 0.7, 0.5 | 54, 7.2, 0.9, 0.7 | 54, 3.7, 0.7, 0.5 |
| followers from VDD gated by VPLATE, with the hold resistors | 42, 8.6, 1.8, 1.0 | 27, 5.0, 2.5, 1.8 | 52, 11.2, 1.5, 0.8 |
| hold resistors alone (as built) | 25, 3.5, 2.6, 2.1 | 21, 3.2, 3.0, 2.8 | 28, 3.7, 2.5, 1.8 |

The first cycle holds the gate edge itself. Without followers the transition is also the least lossy:
the lowest parallel resistance of a cycle after turn-off is 61, 72 and 52 kohm (tt, ss_cold, ff_hot),
against 23, 27 and 27 kohm with the earlier precharge, whose followers conducted through the second and
third cycles. The slow tail of 1.6 to 2.8% of a step at ss_cold is under 0.004% of the tank frequency.

The charge for the plates now comes from VPLATE's 1.8 pF, spread over the resistors' time constant, and
VPLATE dips by 13.1, 4.3 and 20.3 mV for one turn-off (against 5.2, 2.1 and 8.5 mV). The coarse plates
follow VPLATE through 185 kohm and 55 ns, so they see a few millivolts of it.

## Earlier precharge

The first fine unit precharged its plates through two 0.84/0.35 lvt PMOS devices from VPLATE, gated by an
RC copy of the inverted input. The plates came within 50 mV of VPLATE only after 13.2 ns at tt, 21.4 ns
at ss_cold and 10.8 ns at ff_hot, and VPLATE dipped by 18 to 46 mV, so NMOS followers from VDD, gated by
an RC-delayed gate, replaced them. Both were judged by the plate voltage. Once finetran measured the
capacitance cycle by cycle, the followers turned out to buy nothing that the rows or the settling need,
for five transistors, a resistor and a MIM in each of the 30 units.

Shown by `signoff sim signoff/purtone.toml finetran --schematic --corner tt,ss_cold,ff_hot` with each
unit in turn, the cycle-by-cycle capacitance taken from finetran.dat with the measurement script's
cycle_admittance.
