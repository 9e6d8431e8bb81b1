# Fielna: benches, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SPARAM_TT := build/signoff/fielna.sim.sparam/spec/sparam/tt_iref_spread_1.0
CORNERS := tt slow_cold slow_hot fast_hot fast_cold
CROSSINGS := slow_cold_high fast_hot_low hbt_slow_passive_fast hbt_fast_passive_slow

.PHONY: all sparam test pytest signoff pending stage crossings plots clean

all: sparam

# S21, S11 and NF across the band at typical, after the 27 C trim
sparam:
	signoff sim signoff/fielna.toml sparam --corner tt --samples 0 --at iref_spread=1.0
	$(PYTHON) tools/band.py $(SPARAM_TT)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# one stage's S21 at 145 GHz over the corners; no row uses it, so CI skips it
stage:
	@for corner in $(CORNERS); do \
		signoff sim signoff/fielna.toml stage --corner $$corner || exit 1; \
	done

# each block's shortest bench at the crossed corners, outside CI (crossings/fielna.toml)
crossings:
	@for corner in $(CROSSINGS); do \
		for bench in sparam stability headroom; do \
			signoff sim crossings/fielna.toml $$bench --corner $$corner --samples 0 || exit 1; \
		done; \
	done

# the datasheet's curves, from runs at typical
plots: sparam
	signoff sim signoff/fielna.toml trim_dac --corner tt --samples 0
	signoff sim signoff/fielna.toml wake --corner tt
	$(PYTHON) tools/plots.py

clean:
	rm -rf build
