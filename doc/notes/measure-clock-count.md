# Clock count off by one at the window edge

The first clk_per_tank counted full-swing CLK cycles and tank cycles over the same 30 ns window, each from
its own edges. A clock that toggled on every tank cycle read 0.9836 (60 of 61) at tt and code 8, because
one count could take an edge at the window boundary that the other did not. The count now runs over whole
tank cycles, from the first rising zero crossing of LP - LN in the window to the last, and the clock state
is tracked from the start of the run. A test with three clock phases against the tank holds it at exactly 1.
Shown by `signoff sim signoff/purtone.toml startup --corner tt --samples 0 --at code=8`.

The whole-tank-cycle count still depended on where the clock edges fell. Each full-swing edge was the
first sample above 90% of VDD, so with 20 ps steps an edge 12 to 15 ps before the tank's zero crossing at
the window's start could land inside the window. At ff_hot and code 15 that read 1.019 (54 edges in 53
tank cycles) for a clock that toggled exactly once a cycle. Edges are now interpolated, and the figure is
the mean tank period over the mean clock period between the first and last full-swing edge in the window,
so the window's ends no longer count. A test with the edges 8 ps before the tank's crossings at 20 ps
steps, and one with a missing clock pulse, hold it.
Shown by `signoff sim signoff/purtone.toml startup --corner ff_hot --at code=15`.
A clock that stops partway through the window would still read 1 by the first and last edge alone, so
the clock period is taken over at least the window less one tank period at each end, and a test with
a clock that stops halfway holds it below 0.4.
