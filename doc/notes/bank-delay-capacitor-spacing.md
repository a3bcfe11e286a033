# Delay capacitor spacing in the bank drivers

The first drawing of the precharge drivers joined each 5 x 5 um delay capacitor's top plate to the late
node through a metal4 bridge and a via stack beside the capacitor, with its metal3 landing 0.94 um from
the bottom plate and 1.14 um from the capm edge. KLayout's deck reported 4 errors of capm.2b_a (bottom
plate to other metal3, at least 1.2 um) and Magic 20 of capm.11 (capm to unrelated metal3, at least
1.34 um), one set at each driver.

The metal4 from the top plate now runs down past the capacitor's lower edge, and the stack lands on the
late riser 1.3 um below the bottom plate and 1.5 um below the capm edge. Moving the landing sideways was
not possible at bit 2, where the substrate strip's metal2 comes down to the ground rail 0.24 um away.

Shown by `signoff run signoff/bank.toml --only drc,lvs,pex` on the first drawing.
