PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
CODE ?= 8

.PHONY: all sim test unit signoff pending clean

all: test

sim:
	signoff sim signoff/purtone.toml startup --corner $(CORNER) --samples 0 --at code=$(CODE) --out build/sim
	$(PYTHON) scripts/plot_startup.py build/sim/spec/startup/*/startup.dat doc/startup_$(CORNER).png

unit:
	$(PYTHON) tests/test_measure.py

signoff:
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: unit signoff pending

clean:
	rm -rf build
