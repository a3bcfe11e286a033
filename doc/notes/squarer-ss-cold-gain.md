# Squarer: no clock at ss_cold with standard-VT stages

The first cut used standard-VT inverters (nfet 1.5 um, pfet 3 um, L 0.15 um) for the self-biased
stages. At ss_cold the clock never toggled and `signoff sim signoff/purtone.toml squarer_start --corner ss_cold`
printed start_ns = 244 ns, the whole run. At 1.62 V and -40 C the threshold voltages of the two
devices add up to nearly the supply, so the self-biased stage sat in weak inversion at about 2.5 uA
and had a gain near 1 at 2.46 GHz.

The self-biased stages now use nfet_01v8_lvt and pfet_01v8_lvt (L 0.35 um, the shortest allowed for
the low-VT pfet), which gives a gain of about 2.3 per stage at ss_cold. With the low-VT stages the
output driver still missed the rails at ss_cold (CLK 1.26 V peak to peak), because the enable gate was
driven from a slow, mid-rail edge. A third matched self-biased stage ahead of the gate and a wider
gate and driver fixed that. All three corners now give CLK full swing on every tank cycle.
