# ngspice: loop variables in the prescaler bench

The first prescaler bench looped over `foreach case 1g6 2g5 powerup` and wrote `prescaler_$case.dat`.
ngspice read `$case.dat` as one variable named `case.dat` and stopped with "no such variable".
Comparing `if $case = powerup` failed too, because ngspice took powerup for a vector name, and the two
numeric-looking words both matched the first case, so only one data file was written. The loop now counts
0, 1 and 2 and sets the file name in each branch.

In the clkmon bench, `alterparam low = {vdd}` gave "Undefined parameter [vdd]" on the reset, so an
expression in alterparam cannot name a parameter that the header sets. The bench now alters a 0 or 1
parameter, stophigh, and the source's levels are expressions of it.

Shown by `signoff sim signoff/purtone.toml prescaler --corner tt` and
`signoff sim signoff/purtone.toml clkmon --corner tt` on the first decks.
