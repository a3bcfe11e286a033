# Two T bits changed on one CLKDIV edge in the first d_cosim run

The first whole-circuit run of the sequencer's RTL through d_cosim (tt, 400 ns) showed T16 and T17 rising
33 ps apart on one CLKDIV edge, where the RTL moves its code one unit a clock. The adc_bridge that turns
CLKDIV into a digital input had in_low at 0.45 VDD and in_high at 0.55 VDD, and between them it gives an
unknown state, so each CLKDIV rise went 0 to X to 1, and Verilog counts both steps as a posedge: the
sequencer was clocked twice. Each bridge now has in_low equal to in_high at VDD/2, and every later run
gives at most one T bit a clock (the sscstep_bits row). In the same trial the RTL did not run at all until
its wrapper (benches/trimseq_cosim.sv) set a time scale of 1 ps: ivlng steps a module with none at 1 s.
