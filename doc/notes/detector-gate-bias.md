# Detector gate bias recovery after enable

The first cut gated the follower bias node from VBD through a regular pfet_01v8 of 1/0.15. With its source near
1 V and its body at VDD that device sits close to threshold, so after enable the follower gates climbed back to
VBD with a time constant near 17 ns instead of the 6 ns set by the bias resistors and coupling capacitors. The
bench showed it as a low VDET at the first amplitude and a det_gain of 0.73, twice the settled value, from
`signoff sim signoff/purtone.toml detector --corner tt`. Gate averages probed in a plain ngspice copy of the
run showed the gates still 70 mV low 45 ns after enable. The pass device is now a pfet_01v8_lvt of 2/0.35,
which brings the recovery close to the resistor limit, and the bench's first measurement window starts at 70 ns.
