PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
CODE ?= 8
LAYOUTS := $(patsubst layout/%.tcl,%,$(wildcard layout/*.tcl))
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CROSSINGS := ss_hot_1v62_passives_low,ff_cold_1v62,ff_cold_1v62_passives_high,ff_hot_1v62,ff_hot_1v62_passives_high
BLOCK_BENCHES := coilq tank bankunit pairgm tailiv preset detector ea_ac ea_loop squarer_start squarer_duty prescaler clkmon swing fineunit finetran finesweep
comma := ,
CURVE_CORNERS := tt,ss_cold,ss_hot,ff_hot
CURVE_RUNS := $(subst $(comma), ,$(CURVE_CORNERS))
MODEL_CORNERS := tt_m40,tt_27,tt_125,ss_m40,ss_27,ss_125,ff_m40,ff_27,ff_125

.PHONY: all sim test unit logic verilator flow cosim layout plots curves conditions signoff pending crossings model-sweep model-params sweep-warp clean

all: test

sim:
	signoff sim signoff/purtone.toml startup --corner $(CORNER) --samples 0 --at code=$(CODE) --out build/sim
	$(PYTHON) scripts/plot_startup.py build/sim/spec/startup/*/startup.dat doc/startup_$(CORNER).png

unit:
	$(PYTHON) tests/test_measure.py
	$(PYTHON) tests/test_model.py
	$(PYTHON) tests/test_fine.py
	$(PYTHON) tests/test_spectrum.py
	$(PYTHON) tests/test_decks.py
	$(PYTHON) scripts/verilator_check.py

# the model and the sequencer's testbench in Verilator, against Icarus
verilator:
	$(PYTHON) scripts/verilator_check.py

# the sequencer's testbench in Icarus, as the logic bench runs it
logic:
	$(PYTHON) benches/logic.py --work build/logic

# the sequencer through OpenROAD-flow-scripts with its checks, then its layout picture
flow:
	$(PYTHON) benches/flow.py --work build/flow
	klayout -zz -r scripts/layout_png.py -rd gds=build/flow/orfs/results/sky130hd/trimseq/base/6_final.gds -rd png=doc/layout_trimseq.png

# the sequencer as the whole-circuit benches run it through d_cosim; its wrapper comes first, so that its time
# scale holds for trimseq too
COSIM := build/cosim/trimseq_cosim.vvp
cosim: $(COSIM)

$(COSIM): benches/trimseq_cosim.sv rtl/trimseq.sv
	mkdir -p build/cosim
	iverilog -g2012 -o $@ $^

# each script runs in build/layout and writes CELL.gds there
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null
	test -s $@

# layout pictures for the documents, outside CI
plots: $(LAYOUTS:%=doc/layout_%.png)

doc/layout_%.png: build/layout/%.gds scripts/layout_png.py
	klayout -zz -r scripts/layout_png.py -rd gds=$< -rd png=$@

# datasheet curves at the three CI corners, outside CI
curves: layout
	signoff sim signoff/purtone.toml sweep --corner $(CURVE_CORNERS) --samples 0 -j 2 --out build/curves/sweep
	signoff sim signoff/purtone.toml startup --corner $(CURVE_CORNERS) --samples 0 --at code=8 -j 2 --out build/curves/startup
	$(PYTHON) scripts/plot_frequency.py doc/frequency_code.png $(CURVE_RUNS:%=build/curves/sweep/spec/sweep/%/sweep.dat) --lead-ns 80 --dwell-ns 30 --window-ns 15
	$(PYTHON) scripts/plot_settling.py doc/settling_corners.png $(CURVE_RUNS:%=build/curves/startup/spec/startup/%_code_8.0/startup.dat)
	signoff sim signoff/purtone.toml spectrum --corner tt --samples 0 --out build/curves/spectrum
	$(PYTHON) scripts/plot_spectrum.py build/curves/spectrum/spec/spectrum/tt doc/spectrum_tt.png doc/spread_time.png --corner "(tt)"

signoff: layout cosim
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

# outside CI: block benches, then start-up at the trim ends, at every crossing; the lost bias and the stopped
# tank at the sign-off corners too
SAFE_CORNERS := $(CURVE_CORNERS),$(CROSSINGS)
crossings: layout cosim
	@status=0; \
	signoff sim signoff/crossings/purtone.toml $(BLOCK_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings/blocks || status=1; \
	signoff sim signoff/crossings/purtone.toml startup --corner $(CROSSINGS) --samples 0 --at code=0,15 --out build/crossings/startup || status=1; \
	signoff sim signoff/crossings/purtone.toml biasloss --corner $(SAFE_CORNERS) --samples 0 --at code=8 --at missing=0,1 --out build/crossings/biasloss || status=1; \
	signoff sim signoff/crossings/purtone.toml tankstop --corner $(SAFE_CORNERS) --samples 0 --at code=0,8 --out build/crossings/tankstop || status=1; \
	signoff sim signoff/crossings/purtone.toml swing --corner $(CURVE_CORNERS) --samples 8 --out build/crossings/swing_mismatch || status=1; \
	signoff sim signoff/crossings/purtone.toml tankstop --corner ss_cold --samples 8 --at code=8 --out build/crossings/tankstop_mismatch || status=1; \
	$(PYTHON) scripts/crossings_tables.py build/crossings > build/crossings/tables.rst || status=1; \
	exit $$status

# outside CI: the datasheet's operating-condition cases, each run once at tt
CONDITIONS := signoff sim signoff/conditions/purtone.toml
conditions: layout
	@status=0; \
	$(CONDITIONS) cond_ref --corner tt --samples 0 --at vdiff=0.1,-0.1 --out build/conditions/ref_diff || status=1; \
	$(CONDITIONS) cond_ref --corner tt --samples 0 --at vbd_v=1.0,1.2 --out build/conditions/ref_cm || status=1; \
	$(CONDITIONS) cond_ibias_open --corner tt --samples 0 --out build/conditions/ibias_open || status=1; \
	$(CONDITIONS) cond_enable --corner tt --samples 0 --out build/conditions/enable || status=1; \
	$(CONDITIONS) cond_ramp --corner tt --samples 0 --out build/conditions/ramp || status=1; \
	$(CONDITIONS) cond_trim --corner tt --samples 0 --out build/conditions/trim || status=1; \
	$(CONDITIONS) cond_trim_settle --corner tt --samples 0 --out build/conditions/trim_settle || status=1; \
	$(CONDITIONS) cond_disabled --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --out build/conditions/disabled || status=1; \
	$(CONDITIONS) cond_ibias --corner tt --samples 0 --at ibias_a=8u,10u,12u --out build/conditions/ibias || status=1; \
	exit $$status

# outside CI: the model at every code, three temperatures a process corner
model-sweep: layout
	signoff sim signoff/modelsweep/purtone.toml model_sweep --corner $(MODEL_CORNERS) --samples 0 --out build/model-sweep
	$(PYTHON) scripts/model_sweep_table.py build/model-sweep > build/model-sweep/table.rst

# outside CI: the sweep at tt with a 5 ps step beside the CI's 20 ps, for the trapezoidal rule's frequency warp
sweep-warp: layout
	signoff sim signoff/purtone.toml sweep --corner tt --samples 0 --out build/sweep-warp/ci
	signoff sim signoff/purtone.toml sweep --corner tt --samples 0 --at tstep=5e-12 --out build/sweep-warp/fine
	$(PYTHON) scripts/sweep_warp.py build/sweep-warp/ci/spec/sweep/tt/sweep.dat build/sweep-warp/fine/spec/sweep/tt_tstep_5e-12/sweep.dat --lead-ns 80 --dwell-ns 30 --window-ns 15 > build/sweep-warp/table.rst

# outside CI: the model's parameter files at the three corners, from their block runs
model-params: layout
	signoff sim signoff/purtone.toml model_loop --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --out build/model-params
	for corner in tt ss_cold ss_hot ff_hot; do cp build/model-params/spec/model_loop/$$corner/purtone.par model/params/$$corner.par; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
