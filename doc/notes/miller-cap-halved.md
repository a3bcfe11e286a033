# Miller capacitor halved to shorten settling at ss_cold

Settling at ss_cold (73 to 110 ns at codes 0 to 15 with mismatch) sets how long the startup bench has to
run, and that bench, with its 72 mismatch runs, is most of CI's time. The error amplifier's compensation
capacitor was cut from 30 x 30 um (1.8 pF) to 21 x 21 um (0.9 pF) to raise the loop's crossover.

| figure, extracted core | 1.8 pF | 0.9 pF |
|---|---|---|
| ea_loop unity-gain frequency at ss_cold | 2.4 MHz | 4.9 MHz |
| ea_loop phase margin, tt / ss_cold / ff_hot | 88 / 91 / 85 deg | 83 / 86 / 78 deg |
| amplifier first move at enable, tt / ss_cold / ff_hot | 56 / 96 / 7 mV | 76 / 112 / 20 mV |
| settling at code 0, tt / ss_cold / ff_hot | 46 / 73 / 28 ns | 69 / 67 / 74 ns |
| start-up peak at code 0, tt / ff_hot (own row 0.8 V) | 0.62 / 0.67 V | 0.74 / 0.79 V |
| ref_step_down overshoot at ff_hot, code 0 (row 15%) | 5.4% (CI, step at 200 ns) | 12.6% (step at 150 ns) |
| model settling at code 0 against the transistors, ss_cold | see the model enable kick note | 27.7 against 67 ns |

Cause: the faster loop winds the tail further while the oscillation grows from noise, because the error
is at its largest for the 20 to 25 ns before the swing reaches the detector. Settling at ss_cold fell by
only 6 ns, and settling at tt and ff_hot became the decay of the larger overshoot. The model, which starts
the oscillation sooner than the transistors, settled in under half their time.

Fix: the 1.8 pF capacitor stays. The fine steps now run as two runs, up and down, side by side, which
halves the longest run in CI. The startup run stays at 200 ns: at ss_cold and code 15 the envelope still
approaches its final value with a time constant near 35 ns (10 ns means of 0.601, 0.614 and 0.625 V at
140, 160 and 190 ns), so a run cut to 170 ns reported 0.608 V against 0.622 V from the 200 ns run, and a
settling time 8 ns shorter.

Shown by `signoff sim signoff/purtone.toml` with ea_loop and model_loop at every corner, startup at
--at code=0,15 at ss_cold and code=0 at tt and ff_hot, and refstep at ss_cold and ff_hot, all --samples 0,
on the 0.9 pF amplifier; the 1.8 pF figures are from ea_loop runs, the startup runs of a CI run of the same
day (stopped before its end), and startup at ss_cold, code 15, with 8 mismatch samples on a copy of the
deck that ends at 170 ns.
