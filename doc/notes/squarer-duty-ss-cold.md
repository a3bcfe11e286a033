# Clock duty low at ss_cold

With an enable gate of 4 um devices and a driver of 8/5 um, the startup bench gave a CLK duty of 46.9% at
ss_cold and code 0, and 45.9% on one of 8 mismatch seeds, against about 50% at tt and ff_hot. The
self-biased stages kept their own outputs within about one point of 50% at their mean level. The loss
came at CLK, whose rise through the standard-VT pfet into 50 fF and the wiring was so much slower than
its fall at 1.62 V and -40 C that CLK crossed VDD/2 late on the way up. The tank nodes also carry a
second harmonic of 16 to 21 mV, which the single-ended input turns into half a point to one point of duty.

The enable gate is now 8 um a device and the driver 16/10 um, the same ratios at twice the width. The
edges are shorter, so the rise and fall mismatch takes a smaller part of the period. In a copy of the
squarer bench driven like the tank at each corner, widening the driver's pfet alone centred ss_cold as
well but pushed tt and ff_hot above 51%. The squarer draws 0.79 mA at tt instead of 0.64 mA. In the
startup bench the duty is now 49.6 to 51.3% over codes 0 and 15 at tt, ss_cold and ff_hot. Over 8 seeds
it is 49.6 to 52.1% at ss_cold and code 0, and 50.9 to 52.4% at tt and code 0, the highest corner without
mismatch.

Shown by `signoff sim signoff/purtone.toml startup --corner ss_cold --at code=0 --at vref_v=1.343 --samples 8`
and `signoff sim signoff/purtone.toml squarer_duty --corner ss_cold`.
