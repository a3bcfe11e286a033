# Error amplifier: output pulled down before its load is on

When the second-stage source switch was driven from EN, OUT dropped 170 to 210 mV in the first 5 ns after
enable. The inner node is preset to about the operating gate voltage, so the second stage conducted at
once. Its PMOS load did not, because PBIAS takes 8 to 10 ns to come down from VDD through the bias block's
switch. The switch gate is now charged by a PMOS on PBIAS and held low by ENB, so it closes as the load comes
on. The first move is now 43 to 53 mV at 5 ns. Of the dip that remains, about 75 mV at tt comes from the tail's
preset switches alone, with no amplifier connected.
It was shown by `signoff sim signoff/purtone.toml ea_loop --corner tt` (first_move_mv, dip_15ns_mv).
