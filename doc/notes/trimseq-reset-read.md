# The testbench read the reset state before the routed netlist had cleared

The first flow bench run gave 14 failures of the sequencer's testbench on the routed netlist, with the RTL
passing every case. Each failure was a read of T and READY 2 ns after EN fell or NOCLK rose. With the
kit's cell models at one unit delay a cell, the clear takes an inverter, the reset synchroniser's flops,
the inverter to the internal reset, the output flops and the port buffers, so T was still changing when
the testbench read it. The testbench now reads the reset state 6 ns after the source, and its shortest
NOCLK pulse is 7.5 ns; the netlist then passes all 319764 checks, and the RTL all its checks at both
parameter sets (`python3 benches/flow.py --work build/flow`, `make logic`).
