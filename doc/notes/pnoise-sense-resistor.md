# Phase noise estimate dominated by its own sense resistor

The first pnoise deck shorted the tank through an ordinary 1 ohm resistor and read the noise across it.
That resistor's own thermal noise, 4kT/R for 1 ohm, is about 250 times the tank's noise current, so the
estimate read -105.9 dBc/Hz at tt, a figure of the bench and not of the oscillator. The sense resistor is
now noiseless (noisy=0), and the estimate reads -122.1 dBc/Hz.
Shown by `signoff sim signoff/purtone.toml pnoise --corner tt`.
