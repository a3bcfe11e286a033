export DESIGN_NAME = trimseq
export PLATFORM = sky130hd

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trimseq.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/trimseq.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_REPEATABLE_BUILD = 1

# the ripple chains of full-adder cells miss 6 ns at the slow corner, so ABC maps the arithmetic
export ADDER_MAP_FILE :=

# repair at both ends of the range. At 1.60 V the cold ss Liberty is slower than the hot one, and the cold ff
# one gives the least hold slack.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# the flow times without the 5% derate of the sign-off timing, so setup is repaired to a margin in its place
export SETUP_SLACK_MARGIN = 0.4

# port buffers: left to itself, buffer_ports takes the delay cell clkdlybuf4s15_1, which the footprint-bound
# resizer then keeps on every pin
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.55

# one thread
export NUM_CORES = 1
