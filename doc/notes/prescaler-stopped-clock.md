# Prescaler: dynamic nodes drift while the clock is stopped

While EN is low the squarer holds CLKTAP high, so the prescaler's first stage sees a clock that stands
still. Each TSPC stage keeps its output on a floating node in one clock phase, and with no clock those
nodes leak towards a level set by the leakage of the devices around them. With the prescaler's own EN
tied high (its output pull-downs off) and CLKTAP held high for 2 us, q1 settled at 1.48 V at tt and the
prescaler drew 7.6 uA. At ff_hot it drew 23.5 uA, with q2 at 0.32 V and CLKDIV at VDD. CLKDIV would also
reach the sequencer at whatever level the leakage left it.

The prescaler therefore takes EN. A local inverter drives one minimum NMOS on each stage's output, which
holds every output low while EN is low. With the clock stopped low at the first stage, every node of
every stage is then driven, and CLKDIV is low. The prescaler bench prints the current with EN low as
idd_off_na: 1.2 nA at tt and 1061 nA at ff_hot.

After EN rises the stages start from that state. After a supply ramp with EN tied high they start from
whatever the ramp left, which is harmless. During the clock's low phase the first latch drives a1 from
q1 and b1 is precharged, and during the high phase b1 is evaluated from a1 and q1 is driven from b1. So
one whole clock cycle rewrites every node of a stage from its own output, and each stage then toggles
once a cycle. The four stages form a ripple counter in which every state is a valid count, so no reset
is needed. The ratio_powerup figure of the prescaler bench holds this. In a scratch deck that started
every internal node at half the supply (uic) with a 2.5 GHz clock on IN, CLKDIV divided by 16.000 from
its second rising edge at ss_cold and ff_hot.

The drift was shown by a scratch deck, not kept, with the squarer's EN at 0, the prescaler's EN at VDD,
and a 2 us transient, run with `signoff sim` at tt and ff_hot. The held state is shown by
`signoff sim signoff/purtone.toml prescaler --corner ff_hot`.
