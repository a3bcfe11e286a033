# Start-up overshoot

The first drawn core overshot at every enable. At ff_hot and code 0 the differential peak reached 1.36 V
about 20 ns after EN and stayed above 0.7 V for about 100 ns, so each tank node peaked near VDD + 0.7 V.
Settling (113 ns there) was the decay from that overshoot. Four causes were found, one after the other,
in start-up runs that also saved VCTRL, VDET, VREP, NBIAS, PBIAS and the amplifier's inner nodes.

| cause | seen at ff_hot, code 0 | fix |
|---|---|---|
| the preset sank 40 uA at every code, which gave 6.6 mA of tail against 3.1 mA settled at code 0 | peak 1.36 V | the preset sink follows the trim code from 17 uA, below what each code settles at (bias block) |
| NBIAS was gated by EN through a transmission gate, and its 170 fF of sink gates took 20 ns to charge from the 10 uA reference | VREP stayed near 1.2 V for 20 ns, so the loop aimed at a swing far above 0.6 V | NBIAS stays biased while EN is low, and the detector's sinks are switched at their drains instead |
| the followers' gates were grounded while disabled and came back to VBD through 57 kohm | VDET rose through the followers 15 ns late | the gates stay at VBD, and a pmos switch cuts the followers' supply while disabled |
| PBIAS came down from VDD through the 10 uA input diode in about 15 ns, so the amplifier's first stage integrated the start-up error before its output stage could act | VCTRL fell 140 mV in 2 ns once the output stage woke, and the tail jumped to 4.8 mA | PBIAS has its own diode of eight pmos units at 80 uA, and the amplifier is awake 3 ns after EN |

With all four fixes the peak is 0.72 V at ff_hot and code 0 and at most 0.64 V at tt and ss_cold
(schematic runs of the design's last iteration). A 20 uA base for the preset sink left 0.80 V at ff_hot
and code 0, because the amplifier still winds the tail up by about 40 mV of VCTRL while the oscillation
grows from noise. The lower base costs settling time at ss_cold, where the preset gives only 55 to 75% of
the settled current and the loop raises the rest (82 to 100 ns against 59 to 76 ns before).

The preset sink's trim branches load the TRIM pins with one minimum gate each. The peak is held by the own
row startup_peak (at most 0.8 V at codes 0, 8 and 15, every corner).

Shown by `signoff sim signoff/purtone.toml startup --schematic --corner tt,ss_cold,ff_hot --samples 0
--at code=0,8,15` and by a copy of the startup deck that writes the inner nodes.
