# Metal3 landings on the plate bias line

When the plate bias line moved from metal3 to metal4, each precharge source stack got a metal3 landing
only as large as its via2 and via3, 0.4 x 0.5 um. KLayout's deck reported 15 errors of m3.6 and Magic 45
of met3.6 (metal3 area at least 0.24 um2), one for each unit. The landing is now drawn as a 0.6 x 0.6 um
square.

The line is on metal4 because on metal3 it ran 0.5 um beside each unit's plate risers and over the plate
straps, and the extraction gave each bit-3 plate 13.4 fF to VPLATE against 6.8 fF on metal4.

Shown by `signoff run signoff/bank.toml --only drc,lvs,pex`, and the plate couplings read from
build/signoff/bank/netlists/bank.spice.
