# Model margin read from a run that had not settled

With the Miller capacitor planted at a tenth of its size, the model's loop at tt and ff_hot ran in a limit
cycle, its amplitude swinging between 0 and 2.8 V every 70 ns. The margin was linearised at wherever the run
ended, found a loop gain below 1 there, and printed 180 degrees with no crossover, so the row that the fault
must fail (model_margin_c0) passed at those corners and the fault went uncaught.

The model now solves its settled point from its tables before it linearises the loop: the amplitude at which
the detector meets the replica, the tail current that holds that amplitude, and the VCTRL that gives that
current. Where no such point exists, or the loop gain there is below 1, it prints the reason on a `loop:`
line and no margin, and the model bench fails. With the planted capacitor the margin at code 0 is now -12.8,
-8.4, 2.1 and -10.6 degrees at tt, ss_cold, ss_hot and ff_hot. Without it the margin is unchanged from
before (71.4 to 77.4 degrees at code 0).

Shown by `signoff sim signoff/purtone.toml model_loop` at the four corners on a copy of the project with the
fault's patch applied, and by tests/test_model.py, which now holds the margin of a run stopped before enable
to that of a settled run, and holds a loop with a fixed tail to printing no margin.
