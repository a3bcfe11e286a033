# The sequencer's slow corner is cold, and ripple adders missed the clock

With the flow's usual slow Liberty (ss, 100 C, 1.60 V), the routed sequencer met CLKDIV at 6.0 ns, but
the same layout timed with the ss, -40 C, 1.60 V Liberty gave -0.92 ns of setup slack: at 1.60 V the
sky130_fd_sc_hd cells are slower cold than hot. The flow now repairs against the cold ss Liberty, and the
flow bench times setup there and hold at ff, -40 C, 1.95 V, the fast Liberty with the least hold slack.
The flow's default adder mapping gave chains of full-adder cells in the target sum and the counters,
which missed 6 ns by 1.18 ns at the slow corner; with the adder map left empty, ABC maps the arithmetic
and setup closes at 0.294 ns with the 5% derate (`python3 benches/flow.py --work build/flow`).
