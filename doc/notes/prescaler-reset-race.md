# A partial CLKDIV pulse where the hold met a rising output

`make crossings` ran the tankstop bench at every corner and crossing at codes 0 and 8. At ss, 125 C and
1.62 V with the passives low, code 0, CLKDIV gave one pulse that rose to 0.95 V and fell after 0.26 ns.
The swing detector's RUN fell 0.16 ns before it: the squarer's last full CLK cycle had already started the
divide-by-16 edge through the four stages when RUN put the prescaler in its EN-low state, and each stage's
output pull-down fought the stage driving its output high. Every other run gave no partial pulse, as
the outcome depends on where in a CLKDIV cycle the hold lands.

The prescaler now asserts its reset 1.8 to 4.2 ns after EN falls (a NOR of EN and a copy delayed by a
long NMOS discharging 20 fF) and releases it 40 to 80 ps after EN rises. The squarer's clock gate still
stops the tap at once, so no new edge enters, and an edge already in the stages completes before the
outputs are pulled low. With the change, the same run gives no partial pulse
(`signoff sim signoff/crossings/purtone.toml tankstop --corner ss_hot_1v62_passives_low --samples 0
--at code=0`), and the prescaler's division rows hold at the four corners.
