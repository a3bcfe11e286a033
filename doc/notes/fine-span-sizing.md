# Fine span margin

The first fine units had 3.4 um MIMs (25.2 fF a side). In a scratch configuration that simulated the
coarse bank's schematic, the finesweep bench gave a span of fine codes 0 to 15 of 1.20 coarse LSB at
code 0 and 1.16 at code 15 at tt. The rows run in signoff/purtone.toml on the extracted coarse bank,
where the same MIMs in the final unit give 1.21 and 1.23 at tt (coarse steps of 66.1 and 26.3 MHz).
The passives-low corner takes about 4% off that, because the MIM's edge term shrinks the small fine MIM
more than the coarse one, and that leaves little for the plate wiring that the fine unit will gain
when it is drawn.

The MIMs are now 3.5 um (26.6 fF a side). With the earlier unit, which kept 16% of its on capacitance,
that gave a net step of 11.2 fF at tt, or about 1/12 of a coarse step, and a span of 1.24 to 1.35
coarse LSB over the three CI corners on the extracted coarse bank, 1.21 to 1.36 over the six crossings,
lowest at ff_hot and at ss, 125 C and 1.62 V with the passives low. With 3.6 um MIMs it was 1.37 and
1.39 at tt, about 1/11 of a coarse step a unit.

The present unit has no precharge followers and one pull-down, so its plates carry less capacitance
and the net step is 11.4 fF at tt (13.3 fF at ss_cold, 9.6 fF at ff_hot). On the coarse bank's schematic:

| corner | span at code 0 | span at code 15 | smallest drop |
|---|---|---|---|
| tt | 1.310 | 1.256 | 2.29 MHz |
| ss_cold | 1.356 | 1.302 | 2.24 MHz |
| ff_hot | 1.270 | 1.214 | 2.35 MHz |
| six crossings | 1.251 to 1.373 | 1.199 to 1.315 | 2.22 MHz |

The earlier unit gave 1.258 to 1.344 and 1.201 to 1.290 over the CI corners on the same schematic.
The lowest crossing is ss, 125 C and 1.62 V with the passives low. The extracted coarse bank was not
used for these runs, because its layout does not match its schematic at present.

Shown by `signoff sim signoff/purtone.toml finesweep --corner tt,ss_cold,ff_hot` with each MIM size, by
`signoff sim signoff/crossings/purtone.toml finesweep` at the crossings, and for the present unit by the
same commands with `--schematic`.
