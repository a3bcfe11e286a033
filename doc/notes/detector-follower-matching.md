# Amplitude spread from follower and replica mismatch

The first cut used one 4/0.15 device for each follower and one for the replica. Over 16 mismatch seeds
of a copy of the detector bench at ss_cold, the balance point had a sigma of 28 mV (0.541 to 0.633 V),
which the detector's gain of 0.35 V/V turns into the tank amplitude one for one. Each follower and the
replica are now two 4/0.15 units. The six equal units can be placed in one common-centroid row, and the
sigma over the same seeds is 16 mV (0.581 to 0.632 V). The gate node doubles, so the coupling ratio falls
from 0.95 to 0.92, and the detector's gain stays at 0.35 V/V.

The error amplifier's input offset is now the larger share. Over 16 seeds at ss_cold in unity gain it has
a sigma of 12 mV, about 35 mV of amplitude at the detector's gain. In the startup bench at ss_cold and
code 0 with VREF at 1.34 V, sample 2 settles with VDET 20.8 mV below VREP at 0.499 V, against 0.572 V
without mismatch, and the gate peaks show the detector's own part of that sample to be about 8 mV. With
VREF at 1.343 V the same run gives 0.506 to 0.596 V over the 8 seeds.

Shown by `signoff sim signoff/purtone.toml startup --corner ss_cold --at code=0 --at vref_v=1.343 --samples 8`.
