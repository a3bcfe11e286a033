# Swing during a fast supply ramp

In the supply-ramp case (VDD from 0 to 1.8 V in 1 us with EN tied to it) the swing rose to 0.92 V near the
top of the ramp and came back to 0.64 V within about 150 ns after the ramp ended. The first suspect, the
amplifier's headroom at low VDD, is not the cause: the amplifier's inner nodes sat at their operating
levels through the ramp.

The cause is the loop's tracking error. The tail current is set by VDD - VCTRL, while the amplifier's
output is an integrator referred to VSS. To hold the current while VDD rises at 1.8 V/us, VCTRL must rise
at the same rate, and the amplifier only does that with an input error of (dVDD/dt) / (2 pi GBW), about
0.1 V at 2.8 MHz. Through the detector's gain of 0.35 V per volt of swing, that error holds the swing about
0.3 V above 0.6 V for as long as the ramp lasts. VDET stayed 0.11 V above VREP from 775 to 1000 ns.

Not fixed. The error scales with the ramp rate, so a supply that rises in 5 us or more, or EN asserted once
the supply has settled, keeps the swing within the window. The datasheet states this.

Shown by a copy of `benches/cond_ramp.sp` that writes VDET, VREP and the amplifier's inner node, run with
`signoff sim` at tt on the schematic.
