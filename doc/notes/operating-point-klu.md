# A false operating point with KLU

Once the amplifier's presets took their current from copies of the IBIAS diode, one startup run in twelve
began from a wrong state: IBIAS at 1.76 V with its diode off, the amplifier's switch gate G halfway up, and
the Miller plate at 0 V. The transient then started the oscillator only after 150 ns. The log showed that
ngspice's direct Newton iteration had stopped at its limit of 100 steps, dynamic gmin stepping had failed,
and true gmin stepping had ended on that point without a complaint. The same deck without KLU, or with more
Newton steps, found the right point at every corner and code.

Every simulation now runs with `itl1=400` (the `[spice]` options of the sign-off configuration), and the
direct iteration converges in all twelve startup cases. Before this change no run had needed gmin
stepping.

Shown by an operating-point copy of the startup deck that prints the preset nodes, at tt, ss_cold, ss_hot
and ff_hot, codes 0, 8 and 15, with KLU, without it, and with `itl1=400`, `rshunt=1e12` and `gminsteps=20`.
