# newquadupconverter: simulation and sign-off

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIM_DIR := build/signoff/upc.sim.top/spec/top/tt

.PHONY: sim test pytest signoff layout crossings mismatch-top offset-budget datasheet clean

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

# The configurations run side by side, so that the core's own checks share the cores with the
# whole circuit's runs rather than follow them on half the cores; each one's output follows
# once all have ended, and any failure fails the target.
signoff: layout
	@mkdir -p build/logs; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & \
		echo $$! > build/logs/$$(basename $$config .toml).pid; \
	done; \
	failed=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		wait $$(cat build/logs/$$name.pid) || failed=1; \
		echo "signoff run $$config"; \
		cat build/logs/$$name.log; \
	done; \
	exit $$failed

# each block's shortest bench at the crossings of the specification's ranges, outside CI
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ss_passives_low_cold,ss_passives_low_hot,ff_passives_high_cold,ff_passives_high_hot
crossings: layout
	signoff sim crossings/upc_crossings.toml qvco lotoz mismatch_headroom bias rftank buf stress_rf \
		--corner $(CROSSINGS) --samples 0 -j $(shell nproc) --out build/crossings

# the whole circuit at tt for 8 fixed mismatch seeds, untrimmed and trimmed, beside the model's
# figures for each, outside CI
mismatch-top: layout
	signoff sim mismatch/upc_mismatch_top.toml top top_trimmed --corner tt -j $(shell nproc) --out build/mismatch_top \
		|| echo "mismatch-top: a row above missed its aim"
	$(PYTHON) mismatch/seed_table.py build/mismatch_top/spec/values.csv

# offset of each channel with one device shifted by 1 mV of threshold (a resistor by 0.1% of its
# length) at tt, 27 and 105 C, and each device kind's kit sigma over 300 samples, on the
# schematic and outside CI; the table goes in the combiner page
offset-budget:
	signoff sim budget/upc_offset_budget.toml offset_sensitivity device_sigma --corner tt --schematic \
		-j $(shell nproc) --out build/offset_budget
	$(PYTHON) budget/budget_table.py build/offset_budget/spec/values.csv

# datasheet pictures, outside CI: QVCO tuning curves at the sign-off corners, the whole circuit
# over supply and temperature at tt, its spectrum and the core layout. The spectrum is drawn
# from the 1.8 V point of the supply sweep, which is the run that make sim makes.
# Away from 1.8 V and 27 C a top run can miss a row that the specification sets at typical
# alone (supply power at 1.98 V still counts as tt), and signoff sim then exits 1. Make goes
# on past those two runs, and the plot script stops on any point that gave no figures.
# PYTHON_EXE must have the klayout module.
PYTHON_EXE ?= python3
DATASHEET_DIR := build/datasheet
DATASHEET_CORNERS := tt,ss_hot,ss_cold,ff_cold
datasheet: layout
	signoff sim datasheet/upc_datasheet.toml tuning_curve --corner $(DATASHEET_CORNERS) \
		--at band=0,1,2,3,4,5,6,7 -j $(shell nproc) --out $(DATASHEET_DIR)/tuning
	signoff sim datasheet/upc_datasheet.toml current_budget --corner tt --out $(DATASHEET_DIR)/current
	-signoff sim signoff/upc.toml top --corner tt --at vdd=1.62,1.8,1.98 -j $(shell nproc) --out $(DATASHEET_DIR)/supply
	-signoff sim signoff/upc.toml top --corner tt --at temp=-40,27,105 -j $(shell nproc) --out $(DATASHEET_DIR)/temperature
	$(PYTHON) doc/plots/plot_tuning.py $(DATASHEET_DIR)/tuning doc/img/qvco_tuning.png
	$(PYTHON) doc/plots/plot_supply_temp.py $(DATASHEET_DIR)/supply/spec/values.csv \
		$(DATASHEET_DIR)/temperature/spec/values.csv doc/img/supply_temp.png
	$(PYTHON) meas/plot_spectrum.py $(DATASHEET_DIR)/supply/spec/top/tt_vdd_1.8/spectrum.csv doc/img/spectrum_tt.png \
		"Output spectrum, tt, 1.8 V, 27 C, extracted core"
	$(PYTHON_EXE) layout/plot_layout.py build/layout/upc_core.gds doc/img/layout_core.png

clean:
	rm -rf build
