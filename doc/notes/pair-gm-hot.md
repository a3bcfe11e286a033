# Pair start-up margin at ff_hot

With 120/0.15 a side, the pair's gm per device at 3.32 mA of tail was 18.5 mS at ff_hot (schematic),
2.7 times 2/Rp for the tank's largest Rp at code 0 (298 ohm). The start-up budget asks for three times.
3.32 mA is the tail current that the loop settles at for code 0 at ff_hot, the highest over the three
corners (2.99 mA at tt, 2.86 mA at ss_cold), and ff_hot has the lowest mobility. The pair is at the edge
of moderate inversion there, so gm grows slowly with width: 19.75 mS at 150/0.15 and 20.72 mS at 180/0.15.

The pair is now 180/0.15 a side, drawn as 12 common-centroid units of six 5 um fingers. The extracted
pair gives 20.72 mS at ff_hot, 25.1 mS at tt and 28.1 mS at ss_cold against the own row's 20.12 mS. The
extra capacitance moved code 0 from 2.199 to 2.179 GHz at ss_cold on the schematic, which the bank
absorbed when it was re-centred for the extracted core.

Shown by `signoff run signoff/pair.toml` and by `signoff sim signoff/purtone.toml startup --corner ff_hot --at code=0`
(itail_end_ma).
