# Trim range after extraction

With pair, tail and bank extracted, code 0 fell from 2.337 GHz on the schematic to 2.057 GHz at ss_cold,
under the 2.1 GHz limit, and code 15 from 1.863 to 1.732 GHz at ff_hot. Most of the shift is the bank's
own wiring: the switch fingers couple each unit's plates by about 5 fF, the plates carry their substrate
capacitance, and the LP and LN spines with their metal5 straps add about 38 fF a side. About a third of
it is the MIM overlap that Magic's sky130 extraction counts on top of each MIM (listed as a tool item
in the pending list).

The fixed MIM pair went from 22.8 um to 21 um. The extracted core now runs code 0 at 2.197 GHz at ss_cold
and code 15 at 1.798 GHz at ff_hot, 4.6% and 5.4% inside the limits.

Shown by `signoff sim signoff/purtone.toml sweep --corner ss_cold` (and ff_hot), and the same with
`--schematic`.
