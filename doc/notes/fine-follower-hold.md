# Fine unit hold through followers

A unit without hold resistors was tried: two NMOS followers from a PMOS switched to VDD while T is low,
with their gates on VPLATE, both lifted the plates at turn-off and held them. It needs five transistors
and the two MIMs only, keeps 11.1 to 11.4% of its on capacitance and has almost no loss when off
(fineunit, qoff above 1000). It was not kept, because the hold is one-sided. A follower only sources,
so each off plate charges until its lowest point in the tank cycle sits where the follower's
subthreshold current meets the plate leakage, and it never comes down again except by leakage.

Without swing the plates settled at these levels (lvt followers of 0.42/0.15):

| corner | VPLATE | plate |
|---|---|---|
| tt | 1.251 V | 1.04 to 1.05 V |
| ss_cold | 0.879 V | 0.51 to 0.52 V |
| ff_hot | 1.663 V | 1.55 to 1.59 V |

With the tank's 0.26 V peak on each plate, the lowest point settles about 80 mV below these levels
and the top of the plate reaches about 2.03 V at ff_hot (an estimate from the levels above), against
the 1.98 V gate-to-plate limit that the plate bias is there to keep. Regular-threshold followers sit
0.12 to 0.19 V lower (1.37 to 1.40 V at ff_hot, 0.39 to 0.40 V at ss_cold), but a start-up overshoot of
0.68 V on each node would still leave the plates about 0.3 V higher for as long as leakage takes to
remove it. The hold resistors center every off plate on VPLATE with a time constant of a few
nanoseconds, whatever the amplitude has been.

Shown by `signoff sim signoff/purtone.toml fineunit finetran --schematic --corner tt,ss_cold,ff_hot` with
each follower in turn, and by an operating-point deck of one off unit and the bias block that printed
the plate voltages (not kept).
