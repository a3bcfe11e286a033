# Model start-up short against the transistors

The first model saturated the pair at I/2, so that a fully switched pair drove the tank with (2/pi) I.
Its settled amplitude agreed with the transistors' (the detector sets it), but its start-up did not: at
tt its peak after enable was 1.06 V against 1.16 V, and it settled in 8.85 ns at code 15 where the
transistors take 35.1 ns (78.2 against 98.2 ns at code 0).

The core holds more swing per tail current than a square tail current gives. Run with the loop open at
a fixed VCTRL (the pairsat bench), it holds 0.696 V with 3.154 mA at code 0 and tt, where (2/pi) I Rp is
0.608 V with the tank bench's 303 ohm, 14% more. At code 15 the excess is 3.5%. It grows with frequency
and tank resistance, so the current that the tail node's capacitance carries at twice the oscillation
frequency is the likely source, but it was not isolated.

The model now saturates the pair at k_sat I/2, with k_sat per code solved from the pairsat run at codes
0, 8 and 15 (1.154, 1.073 and 1.046 at tt, 1.009 to 1.181 over the three corners) and linear in code
between them. At tt the peak is 1.21 V, code 15 settles in 37.6 ns against 35.1 ns, and the settling
ratio at code 0 is 0.821 (0.813 to 1.008 over the three corners, from 0.796 to 0.899 before).

Shown by `signoff sim signoff/purtone.toml model --corner tt,ss_cold,ff_hot` before and after.
