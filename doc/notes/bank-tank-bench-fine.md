# Tank row of the bank configuration

Once the tank bench held the fine bank, the tank_rp row of signoff/bank.toml gave no value at any corner:
ngspice stopped with "unknown subckt" on the xfine line, because that configuration lists only the bank
as a cell and included only the coil. The fine bank is not drawn, so spice/fine.spice is now included
beside the coil, as a schematic.

Shown by `signoff run signoff/bank.toml` (the spec check, 6 of 6 runs with no value).
