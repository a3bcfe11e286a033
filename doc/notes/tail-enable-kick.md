# VCTRL kick when EN rises

VCTRL falls by 43 mV within 1 ns of EN rising at tt (ea_loop bench, enable copy), before the amplifier
has moved. The earlier figure of about 75 mV came from the bench with the bias block stand-in. The kick
is not charge injection from the preset transmission gate alone. While EN is low the enable switch XME
is open, so the drains of the sixteen control units (node ctl) float up to VDD. When XME closes, ctl
falls to about 1.2 V, and the gate-drain capacitance of the control units couples that 0.6 V step onto
VCTRL.

It is accepted as it stands. The tail starts from a slightly higher current than the preset gives, which
helps start-up, the preset_offset row keeps VCTRL before enable within 142 mV of its settled value, and
settling is 109 ns at worst against 200 ns. Holding ctl near its operating voltage while disabled would
need the control units to conduct while the IP is off, which costs about 0.6 mA of disabled current.

Shown by a copy of `benches/ea_loop.sp` that saves xstail.ctl and xstail.vpre, run with
`signoff sim` at tt.
