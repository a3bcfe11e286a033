# Reference step taken before the swing had settled

CI failed its spec check on the commit that added the spread-spectrum blocks. Its printed part did not name
the row, and a rerun of the whole-circuit benches found one: at ss_cold and code 15 the refstep bench gave
no value, because the swing still moved by 2.2% across the 30 ns window before the VREF step at
150 ns, and the measurement refuses a start that has not settled (at most 2%). Both reference-step rows
were then unmeasured at that corner.

Cause: at ss_cold the tail preset at code 15 gives about 60% of the settled current, and the loop raises
the rest with its slowest time constant (crossover near 2.7 MHz there). The envelope passes the 10% band
at about 100 ns but still climbs by 5 to 7 mV each 10 ns at 150 ns (0.601 V at 140 ns, 0.614 V at 160 ns,
0.625 V at 190 ns in the startup bench). The earlier amplifier reached 150 ns closer to its final value.

Fix: the step comes at 200 ns, 110 ns before the step back, and the run ends at 420 ns. The settled
window before the step then moves by less than 2%, and at ss_cold the overshoots are 5.0 and 5.5% up and
5.0 and 7.4% down at codes 0 and 15 (`signoff sim signoff/purtone.toml refstep --corner ss_cold --samples
0`, extracted core). The reference-step rows are unchanged.

The same happened at ff_hot and code 15 once the swing detector joined the tank: the swing settled within
2% 106 ns after enable, and the window before the step at 120 ns moved by 2.0%, so the CI run of commit
c1bba62 had no reference-step figure there. The steps now come at 135 and 245 ns and the run ends at
355 ns. The overshoots are then 0.9 to 7.3% up and 1.6 to 8.7% down over the four corners at codes 0 and
15 (`signoff sim signoff/purtone.toml refstep --corner tt,ss_cold,ss_hot,ff_hot --samples 0`, extracted
core).
