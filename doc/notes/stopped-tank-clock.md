# CLK and supply current with the tank stopped

With the IBIAS pin open, or with VREF 0.1 V below VBD, the tank did not oscillate, CLK sat high (1.80 V at
tt) and the IP drew 0.71 mA (IBIAS open) or 0.86 mA (VREF below VBD), against 83 uA with EN low. With
IBIAS open, PBIAS and VCTRL floated up to VDD and the tail stayed off. With VREF below VBD the detector
read above the replica at any amplitude, so the amplifier held VCTRL at 1.77 V. The squarer's
self-biased first stage, left at its trip point with no tank swing, set the static level of CLK, and at
ff_hot the squarer and prescaler turned the tank's noise into edges on CLK and CLKDIV.

Fixed by two parts. The bias sense holds the internal enable low while no bias current flows, so an open
IBIAS pin now gives the disabled state, with CLK and CLKDIV low and NOCLK high. The swing detector holds
the squarer's clock gate and the prescaler while the tank swing is below its threshold, so a tank
stopped by the loop also leaves CLK and CLKDIV low, and the clock monitor raises NOCLK about 100 ns later.
The squarer's stages stay biased while the clock is held, so most of the current with the tank stopped and
EN high remains.

Shown by `make conditions` (cond_ibias_open and cond_ref at vdiff = -0.1) and by the tankstop bench.
