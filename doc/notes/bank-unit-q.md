# Bank unit Q at the limit

The first cut gave each bank unit a 24/0.15 switch. The unit bench measured Q = 20.4 with the switch on
at 2 GHz and tt, which meets the unit Q of 20 that the loss budget needs with no room for the slow corner
or for extraction. The switch is now 32/0.15 in four fingers, about 24 ohm, and with the final 11.6 um unit MIMs the unit Q is 25.4 at tt,
22.8 at ss_cold and 23.9 at ff_hot. The off unit keeps 6.8 to 7.0% of its on capacitance, inside the
8% that the frequency plan allows.
Shown by `signoff sim signoff/purtone.toml bankunit --corner tt` (and ss_cold, ff_hot).
