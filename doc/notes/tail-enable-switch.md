# Tail range at ss_cold

The tail row (tail current at VCTRL = 0.3 V with 0.35 V on the tail node, at least 9 mA) was met by 8 uA
at ss_cold. An operating point of the tailiv bench there showed the control units' drains (node ctl) at
1.416 V and the mirror reference at 0.913 V: the enable switch XME, a regular 32/0.15 pmos, dropped 0.5 V at
1.1 mA, so the sixteen control units ran with 0.2 V across them.

The enable switch is now an lvt pmos of the same width at L = 0.35 (the shortest lvt length), with the
same four 8 um fingers. The tail reaches 11.05 mA at ss_cold on the extracted layout, 23% over the row.
A regular pmos of twice the width gave 11.4 mA on the schematic for twice the area.

Shown by an operating point of benches/tailiv.sp at VCTRL = 0.3 V and by `signoff run signoff/tail.toml`.
