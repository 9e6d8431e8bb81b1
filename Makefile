# Fielna: benches, tests, layout and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SPARAM_TT := build/signoff/fielna.sim.sparam/spec/sparam/tt_iref_spread_1.0
CORNERS := tt slow_cold slow_hot fast_hot fast_cold

.PHONY: all sparam test pytest signoff pending stage plots clean layout

all: sparam

# S21, S11 and NF across the band at typical, after the 27 C trim
sparam:
	signoff sim signoff/fielna.toml sparam --corner tt --samples 0 --at iref_spread=1.0
	$(PYTHON) tools/band.py $(SPARAM_TT)

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending layout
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

# the datasheet's curves, from runs at typical
plots: sparam
	signoff sim signoff/fielna.toml trim_dac --corner tt --samples 0
	signoff sim signoff/fielna.toml wake --corner tt
	$(PYTHON) tools/plots.py

clean:
	rm -rf build

# drawn cells, from their netlists; GDS and PCells under build/
PYTHON_EXE ?= python3
export PYTHON_EXE
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/gds/bias.gds

build/gds/bias.gds: layout/bias.tcl layout/kit.tcl layout/pcells.py cells/bias.spice
	rm -f $@
	$(MAGIC) layout/bias.tcl </dev/null
	test -s $@
