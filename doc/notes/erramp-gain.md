# Error amplifier: DC gain short at ff_hot

The first cut used a 20/0.35 lvt input pair and L = 1 in the mirror and second stage. It reached only
57 dB at tt and 52 dB at ff_hot. With the split tail and the source resistor, the first-stage gain comes
out near half the intrinsic gain of the input device, and a 0.35 um lvt device gives about 19. Once the
mirror and the second stage had L = 2, the input pair set the limit, so it went to 64/0.8. Its body stays
at VDD, because a source-tied body let the lvt VSG fall to 0.15 V at ff_hot and squeezed the pair's drain.
Gain is now 63.6 to 65.8 dB over the three corners, and 60 dB or more over an input common mode of 0.4 to 1.0 V.
It was shown by `signoff sim signoff/purtone.toml ea_ac --corner ff_hot`.
