# Fine span margin

The first fine units had 3.4 um MIMs (25.2 fF a side). In a scratch configuration that simulated the
coarse bank's schematic, the finesweep bench gave a span of fine codes 0 to 15 of 1.20 coarse LSB at
code 0 and 1.16 at code 15 at tt. The rows run in signoff/purtone.toml on the extracted coarse bank,
where the same MIMs in the final unit give 1.21 and 1.23 at tt (coarse steps of 66.1 and 26.3 MHz).
The passives-low corner takes about 4% off that, because the MIM's edge term shrinks the small fine MIM
more than the coarse one, and that leaves little for the plate wiring that the fine unit will gain
when it is drawn.

The MIMs are now 3.5 um (26.6 fF a side), a net step of 11.2 fF at tt, or about 1/12 of a coarse step.
The span is 1.24 to 1.35 coarse LSB over the three CI corners and 1.21 to 1.36 over the six crossings,
lowest at ff_hot and at ss, 125 C and 1.62 V with the passives low. With 3.6 um MIMs it was 1.37 and
1.39 at tt, about 1/11 of a coarse step a unit.

Shown by `signoff sim signoff/purtone.toml finesweep --corner tt,ss_cold,ff_hot` with each MIM size, and
by `signoff sim signoff/crossings/purtone.toml finesweep` at the crossings.
