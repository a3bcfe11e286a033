# Amplitude dip when all four trim bits step at once

The codestep bench steps the code from 7 to 8 and back while the oscillator runs. CLK keeps exactly one
full-swing cycle per tank cycle through both steps, but the differential amplitude leaves the 0.5 to
0.7 V window for a few nanoseconds after the 7 to 8 step. The first drawn bank fell to 0.454 V at ss_cold
and 0.481 V at ff_hot, and rose to 0.702 V at ss_cold just before.

Both excursions follow from how a tank's swing answers a sudden change of its capacitance. When bits 0 to 2
open, 0.97 pF leaves the tank and the swing rises by up to the square root of the capacitance ratio (0.62
to 0.72 V at ss_cold). When bit 3 closes, 1.1 pF joins a tank of about 3.4 pF. If its switch closed at a
zero crossing of the tank voltage, no energy would be lost and the swing would fall by the square root of
the ratio, 13%. Closed at a random phase, the plates' differential voltage is shared through the switch
and lost. Closed gradually, the switch passes through the resistance at which its unit loses most. The
observed fall (0.62 to 0.48 V at ss_cold) is beyond the charge-sharing bound of a sudden switch (0.54 V),
so the gradual closing adds loss as well. The loop restores the swing within about 4 ns.

Three designs were simulated at ss_cold on the schematic (`signoff sim` of the codestep bench, and copies
of it that save the bank's plates and gates):

| attempt | lowest | highest |
|---|---|---|
| earlier bank: 1/0.15 pull-downs, plates back through 185 kohm | 0.454 V | 0.702 V |
| 2/0.15 pull-downs and a 3 to 4 ns precharge of each bit's plates through lvt pmos from VPLATE (the design kept) | 0.478 V | 0.716 V |
| bits 0 to 2 opened 0.5 and 0.9 ns after bit 3 closed (bench sources) | 0.439 and 0.442 V | 0.617 V |
| 8/0.15 pull-downs, four times as strong | 0.505 V | 0.695 V |
| precharge through lvt followers from VDD, as the fine bank has | 0.360 V | 0.656 V |

Opening the old bits late removes the rise but deepens the dip, because the tank spends the overlap at
code 15 with its lowest resistance. The stronger pull-downs shorten the lossy part of the closing and just
meet 0.5 V, but add about 1.5 points to the 8% that an off unit may keep (own row bank_unit_off), so they
are not kept. The followers lift the turned-off plates within 1.5 ns, but each follower clamps its plate's
trough and draws energy from the tank while it conducts. With fourteen plates of 276 fF at once that
damping outweighs the gain, so the coarse bank keeps the pmos precharge. The fine bank, which turns one
small unit at a time, has neither (see the note on the fine bank's precharge).

A step that stays within the window needs the closing switch timed to a zero crossing of the tank, or the
capacitance moved in steps small against the tank's, which is what the fine bank does for the spread.
With the drawn bank and the extracted core the codestep bench gives 0.4754 V at ss_cold and 0.5215 V at
ff_hot for the lowest swing, and at most 0.6873 V for the highest. The row codestep_amp_min stands in the
pending list with these attempts; codestep_amp_max is met.
