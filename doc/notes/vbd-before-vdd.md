# VBD applied before VDD

In the supply-ramp case, with VREF and VBD applied before VDD, 0.13 mA flowed from the VBD source into
VDD at the start of the ramp. VBD connected to the source of the detector's bias switch (XMG), an lvt
PMOS whose n-well sat on VDD, so with VDD below VBD the source junction conducted forward.

The detector's gate bias is no longer switched (see the note on the start-up overshoot), so VBD reaches
only the two bias resistors. The current from VBD during the ramp is now under 1 uA (0.83 uA at tt,
ivbd_max_ma in cond_ramp).

Shown by `make conditions` (cond_ramp), and before that by a copy of it on the schematic.
