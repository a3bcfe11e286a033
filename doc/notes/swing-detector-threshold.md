# Swing detector: a threshold that came too late

The swing detector compares the average current of NMOS rectifiers, AC-coupled to LP and LN with their
gates at a replica's VGS, against a load of bias units. Three sizings failed before the one drawn.

With one rectifier a side against three times its idle current, RUN never rose for a swing up to 0.5 V.
With two a side it rose at 0.44 V and fell at 0.25 V at tt, and at 0.49 V at ss_hot, too close to the
lowest settled amplitude. With three a side the static thresholds came down to 0.21 to 0.28 V (release)
and 0.14 to 0.20 V (hold) over the corners, but a swing falling at 10 mV/ns, as fast as the tank decays
when VREF falls to VBD, was held only at 0.008 V (ss_cold) to 0.078 V (ff_hot). At ss_cold the squarer
stops giving full-swing edges below about 0.12 to 0.16 V at 1.9 GHz, and the whole-circuit tankstop run
there gave four partial CLK pulses.

The cause was the decision node. While the tank runs, the rectifiers pull it to about 50 mV, where they
are in triode and their current no longer rises with the swing, and a 35 fF filter capacitor sat on it.
When the swing falls below the threshold, only the small difference between load and rectifier current
charges that node up to the inverter's trip point near 0.7 V.

The filter capacitor was removed, the inverter trips near 0.45 V, the detector runs at three times the
current (its replica and load on PBIAS units, 7.5 uA a rectifier at zero swing), and the hysteresis is a
quarter of a bias unit instead of a third. The swing block bench now gives release at 0.32 to 0.43 V,
hold at 0.21 to 0.33 V and hold at 10 mV/ns at 0.17 to 0.30 V over the four corners, and the tankstop runs
give no partial CLK or CLKDIV pulse at any corner. With mismatch (8 samples at ss_cold, ss_hot and ff_hot)
the release reaches 0.43 V and the fast hold falls to 0.126 V at ss_cold, and eight mismatch samples of
the tankstop bench at ss_cold still gave no partial pulse on CLK or CLKDIV.

The threshold rises with temperature, because the rectifiers' transfer follows the thermal voltage and
the mobility, so the hottest corners bound the release and the coldest the hold.

Shown by `signoff sim signoff/purtone.toml swing --corner tt,ss_cold,ss_hot,ff_hot` and by the tankstop
bench, on the schematic of each version with the core extracted.
