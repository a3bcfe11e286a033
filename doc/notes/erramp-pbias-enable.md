# Error amplifier: PBIAS slowed by the larger tail

With each side of the split tail grown from one 4/1 unit to nine (three levels of three), PBIAS took
about 95 ns after enable to come within 20 mV of its final value, against 44 ns before (ea_loop
bench, enable copy, tt and ff_hot). PBIAS was then fed only by the 10 uA of IBIAS through the bias
block's transmission gate, and released from VDD, so the extra gate charge of 16 units had to be
removed by that current alone. Settling at code 0 rose from 98 and 113 ns to 167 and 172 ns at tt
and ff_hot, and with the tail stacks alone (original mirror load) the start-up peak at ff_hot and
code 0 rose from 1.36 V to 1.63 V, because the amplifier's first stage came on after its output stage.

PBIAS now has its own diode of four 4/1 units at 40 uA, fed by four NMOS units from nref and an EN
switch, and it waits at VPLATE, about 0.55 V below VDD, instead of at VDD while disabled. At that level
the pmos units stay off. With the tail stacks alone the start-up peak at ff_hot and code 0 is then
1.33 V and settling 103 ns.

The sink units see only 0.26 V of drain voltage at ss_cold, where PBIAS sits at 0.28 V, so they carry
9.07 uA instead of 10 uA. The amplifier draws 53.4 uA there against 58.2 uA before (ea_ac), and its GBW is
5% lower (2.45 MHz). At tt and ff_hot its current is within 3% of the earlier one. The new diode adds
40 uA to the enabled supply current.

Shown by `signoff sim signoff/purtone.toml ea_loop --corner tt,ff_hot` on a copy of the deck that
writes PBIAS, and `signoff sim signoff/purtone.toml startup --corner ff_hot --at code=0` on copies of
the project with each step.
