# Fine unit precharge from the plate bias

The first fine unit precharged its plates at turn-off through two 0.84/0.35 lvt PMOS devices from
VPLATE, gated by an RC copy of the unit's inverted input. In the finetran bench the plates were still
near VSS 1 ns after the gate fell (0.14 V at tt, -0.05 V at ss_cold) and came within 50 mV of VPLATE
only after 13.2 ns at tt, 21.4 ns at ss_cold and 10.8 ns at ff_hot. The switch's channel charge first
pulled both plates 0.1 to 0.45 V below VSS as its gate fell.

VPLATE is only 0.89 V at ss_cold, so a PMOS from VPLATE with its body at VDD has about 0.3 V of
overdrive there. The RC gate also turns it off once the gate passes VPLATE less the threshold, which
comes earliest at ss_cold, where the device is weakest. A PMOS wide enough to move about 30 fC a plate in
half a nanosecond at ss_cold would add several femtofarads to each plate. Its charge would also come
from VPLATE's 1.8 pF, which dipped by 18 to 46 mV for one turn-off.

The precharge now comes from VDD through NMOS followers (one 2/0.15 from VDD gated by the inverted
input, one 0.6/0.15 to each plate gated by the delayed gate), which stop near VDD - 0.7 V, below VPLATE
at every corner. The first followers, regular-threshold devices of 1/0.15 and 0.42/0.15, reached only
0.38 V at ss_cold within 1 ns, so they are lvt. The plates now pass 0.57 V (ss_cold), 0.89 V (tt) and
1.20 V (ff_hot) 1 ns after turn-off, the unit's capacitance is within 5% of a step of its final value
after one or two tank cycles, and VPLATE dips by 7.3, 13.0 and 19.2 mV. The hold resistors close the last few hundred millivolts, which moves
the off capacitance by less than 2% of a step.

Shown by `signoff sim signoff/purtone.toml finetran --corner tt,ss_cold,ff_hot` with each precharge in
turn in the fine unit. The first two were timed by an earlier form of the deck, which measured when the
plates came within 50 mV of their final level.
