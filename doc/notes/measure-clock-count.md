# Clock count off by one at the window edge

The first clk_per_tank counted full-swing CLK cycles and tank cycles over the same 30 ns window, each from
its own edges. A clock that toggled on every tank cycle read 0.9836 (60 of 61) at tt and code 8, because
one count could take an edge at the window boundary that the other did not. The count now runs over whole
tank cycles, from the first rising zero crossing of LP - LN in the window to the last, and the clock state
is tracked from the start of the run. A test with three clock phases against the tank holds it at exactly 1.
Shown by `signoff sim signoff/purtone.toml startup --corner tt --samples 0 --at code=8`.
