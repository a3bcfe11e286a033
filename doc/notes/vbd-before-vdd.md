# VBD applied before VDD

In the supply-ramp case, with VREF and VBD applied before VDD, 0.13 mA flows from the VBD source into
VDD at the start of the ramp. VBD connects to the source of the detector's bias switch (XMG), an lvt
PMOS whose n-well sits on VDD, so with VDD below VBD the source junction conducts forward.

Not fixed. The datasheet asks that VREF and VBD rise with VDD or after it. Moving the switch's well to
its own node, or making the switch an NMOS device, would remove the path.

Shown by `make conditions` (cond_ramp).
