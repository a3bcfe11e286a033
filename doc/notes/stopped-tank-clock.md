# CLK and supply current with the tank stopped

With the IBIAS pin open, or with VREF 0.1 V below VBD, the tank does not oscillate. CLK then sits high
(1.80 V at tt) and the IP draws 0.71 mA (IBIAS open) or 0.86 mA (VREF below VBD), against 83 uA with EN
low. With IBIAS open, PBIAS and VCTRL float up to VDD and the tail stays off. With VREF below VBD the
detector reads above the replica at any amplitude, so the amplifier holds VCTRL at 1.77 V.

The current has not been broken down by block. The squarer's self-biased first stage, left at its trip
point with no tank swing, is the likely consumer, and it also sets the static level of CLK.

Not fixed. The datasheet states both cases and asks that IBIAS be connected and VREF - VBD kept at its
operating value. A clock-valid output, or a gate that holds CLK low until the detector sees a swing,
would give the microcontroller a defined level.

Shown by `make conditions` (cond_ibias_open and cond_ref at vdiff = -0.1).
