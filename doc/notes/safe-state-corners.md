# Corners of the safe-state rows in CI

CI runs the biasloss rows at ss_cold and ss_hot and the tankstop rows at ss_cold and ff_hot; `make
crossings` runs both benches at all four corners and the five crossings.

The lost bias is sensed through the IBIAS node, which only the input diode's own decaying current lifts
once the bias stops, and that is slowest in the slow process at the lowest supply. While the sense waits,
the amplifier loses its bias and pulls VCTRL down, so the tank grows most there too. In the recorded runs
the swing peaks at 0.727 V at ss_cold and 0.673 V at ss_hot against 0.659 to 0.713 V elsewhere, and NOCLK
rises after 17.3 ns at ss_cold and 13.1 ns at ss_hot against 7.2 to 11.6 ns elsewhere. The swing at tt,
0.676 V, lies 3 mV above ss_hot's; ss_hot is kept as the second corner for its slower sense.

A stopped tank has two ways to fail. The swing detector's hold threshold follows temperature and is lowest
at ss_cold, where the squarer's gain is also lowest, so the squarer's edges turn partial nearest the
swing at which the clock is held; the clock monitor's trip is also among the slowest there, and NOCLK rises
95.2 to 100.5 ns after the swing falls below 0.1 V against 62.1 to 93.6 ns elsewhere. At ff_hot the
squarer and prescaler turned the stopped tank's noise into edges before the swing detector was built
(finding 20 of the design review), so that corner holds the case that the detector was built for.
