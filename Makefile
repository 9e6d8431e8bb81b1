# Fielna: benches, tests and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SPARAM_TT := build/signoff/fielna.sim.sparam/spec/sparam/tt_iref_spread_1.0
CORNERS := tt slow_cold slow_hot fast_hot fast_cold fast_cold_nominal fast_cold_low tt_hot
CROSSINGS := slow_cold_high fast_hot_low hbt_slow_passive_fast hbt_fast_passive_slow
STAGES := cascode cascode_in
DRAWN := $(STAGES) bias
KIT := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
# devices drawn as parallel PCells, each half of the servo's input pair in sixteen
SPLIT_bias := xmea1=16 xmea2=16

.PHONY: all sparam test pytest latchup signoff pending stage crossings plots layout reduced images inductance clean

all: sparam

# S21, S11 and NF across the band at typical, after the 27 C trim
sparam: layout reduced
	signoff sim signoff/fielna.toml sparam --corner tt --samples 0 --at iref_spread=1.0
	$(PYTHON) tools/band.py $(SPARAM_TT)

test: pytest latchup signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: pending layout reduced
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# the kit's latch-up rule LU.b at every part of each N+ active area; sign-off's DRC reads it per shape
latchup: layout
	$(PYTHON) layout/latchup.py $(DRAWN:%=build/gds/%.gds)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# one stage's S21 at 145 GHz over the corners; no row uses it, so CI skips it
stage: layout reduced
	@for corner in $(CORNERS); do \
		signoff sim signoff/fielna.toml stage --corner $$corner || exit 1; \
	done

# each block's shortest bench at the crossed corners, outside CI (crossings/fielna.toml)
crossings: layout reduced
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

# drawn cells: kit PCells from each netlist, then the Magic script of the cell
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: cells/%.spice layout/%.tcl layout/draw.tcl layout/stage.tcl layout/devices.py
	@mkdir -p build/layout build/gds
	KLAYOUT_PATH=$(KIT)/klayout $(KLAYOUT_PYTHON) layout/devices.py $< build/layout/$*.devices.gds build/layout/$*.devices.tcl $(SPLIT_$*)
	magic -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc layout/$*.tcl > build/layout/$*.magic.log 2>&1 || { tail -20 build/layout/$*.magic.log; rm -f $@; exit 1; }

# the bias cell as the amplifier simulates it: Magic's extraction with its fingers merged
reduced: build/reduced/bias.spice

build/extracted/bias.spice: build/gds/bias.gds signoff/bias.toml
	signoff extract signoff/bias.toml bias

build/reduced/bias.spice: build/extracted/bias.spice layout/reduction.py
	$(PYTHON) layout/reduction.py $< $@

# partial inductance of each stage cell's drawn returns and CB-base path
inductance: layout
	@for cell in $(STAGES); do \
		echo "== $$cell"; \
		$(PYTHON) layout/inductance.py build/layout/$$cell.paths || exit 1; \
	done

# pictures of the drawn cells for the design notes
images: layout
	@for cell in $(DRAWN); do \
		klayout -zz -r layout/snapshot.py -rd gds=build/gds/$$cell.gds -rd png=doc/img/$$cell.png || exit 1; \
	done

clean:
	rm -rf build
