# Clock monitor: trip time and NOCLK edge of the first cut

The first clock monitor had a 12 x 12 um ramp capacitor and two inverters from the ramp to NOCLK. At tt it
tripped 124.9 ns after the last CLKDIV edge at 110 MHz. That is inside the 50 to 200 ns row, but it is 25%
above the 100 ns aimed at, which leaves less room at the slow end. The capacitor is now 10.7 x 10.7 um,
and the trip time is 96.0 to 105.8 ns over tt, ss_cold and ff_hot.

NOCLK then rose from 10% to 90% of VDD in 1.5 ns at tt, because the ramp crosses the first inverter's trip
point at only 9 mV/ns. That edge drives an asynchronous reset in the sequencer, so two more inverters were
added before the output. The rise is now 0.11 ns at tt.

Shown by `signoff sim signoff/purtone.toml clkmon --corner tt`, and for the edge by a copy of the clkmon
bench that measures NOCLK's rise from 10% to 90% after the trip.
