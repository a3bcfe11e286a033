# Trim range off centre

With 21.7 um fixed MIMs and 11.2 um unit MIMs the tank bench (coil, bank and wire loads, without the pair,
detector and squarer) put code 0 at 2.48 GHz and code 15 at 1.805 GHz at tt, and code 15 at 1.922 GHz at
ff_hot. The blocks on the tank add about 90 fF differential, which would have left code 15 at ff_hot about
1.87 GHz, under 2% from the 1.9 GHz limit, while code 0 at ss_cold kept more than 9% of margin. The unit
MIMs went to 11.6 um, so the net step of on less off capacitance is 128 fF differential, and the fixed MIMs
to 22.8 um. The whole circuit now runs code 0 at 2.20 GHz at ss_cold and code 15 at 1.81 GHz at ff_hot.
Shown by `signoff sim signoff/purtone.toml tank --corner ff_hot --at code=0,15` and by the startup bench.
