# Detector balance point moving with temperature

The first cut ran the replica follower at 20 uA, the average current of one follower. The followers
conduct only in short pulses near each tank peak, at about five times their average current (93 uA
against 19.5 uA at tt), so their VGS exceeded the replica's by a term of a few nkT/q that grows with
temperature. The detector bench put the balance point at 0.583 V at ss_cold, 0.600 V at tt and 0.629 V
at ff_hot, and a copy of the bench gave 0.567 V at ff, -40 C and 0.638 V at ss, 125 C.

The replica now runs at 60 uA from six bias units, three times the average current density of a follower
unit. The copy of the bench was swept over the replica current with VREF set for 0.6 V at tt each time.
At 40 uA the balance point still spread over 25 mV from -40 to 125 C, at 80 uA the spread reversed to
27 mV, and at 60 uA it is 7 mV.

VREF moved from 1.275 V to 1.343 V, which settles the loop at 0.600 V at tt and code 8. The pin value was then raised to 1.355 V, about 34 mV more amplitude, so that the eight mismatch samples at every corner sit in the middle of the 0.5 to 0.7 V window (lowest 0.506 V at ss_cold and code 0, highest 0.626 V at ff_hot and code 15, both at 1.343 V). The detector bench keeps 1.343 V, where it balances at 0.6 V at tt. VBD stays at
1.1 V, which keeps VDET above the amplifier's 0.4 V common-mode limit at ss_cold. With VREF at 1.343 V
the detector bench balances at 0.608 V at tt. Its sine drive lacks the second harmonic of 16 to 21 mV
that the tank nodes carry and that each single-ended follower also reads, and a copy of the bench with
that harmonic added balances 19 mV lower at ss_cold. The balance point is
now 0.603 to 0.612 V over tt, ss_cold and ff_hot, and 0.599 to 0.613 V over the six crossings.

Shown by `signoff sim signoff/purtone.toml detector --corner tt,ss_cold,ff_hot`, by
`signoff sim signoff/crossings/purtone.toml detector --corner ss_hot_1v62,ff_cold_1v62,ff_hot_1v62` (and the
three crossings with the opposite passives), and by
`signoff sim signoff/purtone.toml startup --corner tt --at code=8 --at vref_v=1.343`.
