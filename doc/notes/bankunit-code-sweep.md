# Unit and tank benches in one sweep

`signoff sim signoff/purtone.toml bankunit tank --at code=0,15 ...` stops before running anything with
"the deck of bench bankunit never uses {code}", because the sweep applies to every bench named. The unit
bench is run on its own without `--at`, and the tank bench with it.

The unit bench includes spice/bank.spice and instantiates bank_unit itself, so it runs the schematic
unit even where the bank's layout is configured, and gives the same figures with and without
`--schematic`.

Shown by `signoff sim signoff/purtone.toml bankunit tank --corner tt,ss_cold,ff_hot --samples 0 --at code=0,15`.
