# newquadupconverter: simulation and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_DIR := build/signoff/upc.sim.top/spec/top/tt

.PHONY: sim test pytest signoff layout crossings mismatch-top clean

# whole circuit at tt, with the output spectrum as a picture
sim:
	signoff sim signoff/upc.toml top --corner tt
	mkdir -p build/sim
	$(PYTHON) meas/plot_spectrum.py $(SIM_DIR)/spectrum.csv build/sim/spectrum_tt.png

test: pytest signoff

pytest:
	$(PYTHON) -m pytest

# combiner core GDS from its Magic script; a Tcl error leaves no GDS, so the target fails
layout:
	rm -f build/layout/upc_core.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/upc_core.tcl </dev/null
	test -s build/layout/upc_core.gds

signoff: layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ss_passives_low_cold,ss_passives_low_hot,ff_passives_high_cold,ff_passives_high_hot
crossings: layout
	signoff sim crossings/upc_crossings.toml qvco lotoz mismatch_headroom bias rftank buf stress_rf \
		--corner $(CROSSINGS) --samples 0 -j $(shell nproc) --out build/crossings

# the whole circuit at tt for 8 fixed mismatch seeds beside the model's figures for each, outside CI
mismatch-top: layout
	signoff sim mismatch/upc_mismatch_top.toml top --corner tt -j $(shell nproc) --out build/mismatch_top \
		|| echo "mismatch-top: a row above missed its aim"
	$(PYTHON) mismatch/seed_table.py build/mismatch_top/spec/values.csv

clean:
	rm -rf build
