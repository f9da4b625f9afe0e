PYTHON ?= python3
ROOT := $(CURDIR)
comma := ,

.PHONY: all logic layout layout-plot test logic-test model-test channel crossings crossings-channel flow clean venv datasheet-plots

all: logic layout

# LOGIC
logic: build/search_cosim.vvp

build/search_cosim.vvp: rtl/search.sv rtl/search_cosim.sv
	mkdir -p build
	iverilog -g2012 -o $@ rtl/search.sv rtl/search_cosim.sv

logic-test: build/search_cosim.vvp
	tests/icarus_test.sh search_reset unknown_outputs zero
	tests/icarus_test.sh search_directed failures zero
	mkdir -p build/logic
	sed "s|\$$ROOT|$(ROOT)|" tests/cases/search_smoke.sp > build/logic/search_smoke.sp
	cd build/logic && ngspice -b search_smoke.sp | grep -E "^[a-z_]+ = "

# LAYOUT
# Always redrawn: it takes seconds, and a planted fault patches the script.
PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LAYOUT_CELLS := comparator bias current_dac pga_ota pga_string cm_amp h_bridge

layout:
	mkdir -p build/layout
	for cell in $(LAYOUT_CELLS); do \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
		grep "$$cell size" build/layout/$$cell.log || { tail -20 build/layout/$$cell.log; exit 1; }; \
	done

layout-plot: layout
	for cell in $(LAYOUT_CELLS); do \
		$(PYTHON_EXE) scripts/plot_layout.py build/layout/$$cell.gds doc/plots/$${cell}_layout.png --size 1600 || exit 1; \
	done

# FLOW
flow:
	scripts/search_flow.sh build/flow

# TESTS
# The Python environment is made here because the model's tests and the
# sign-off's model and logic benches run in it.
test: all logic-test model-test

# PYTHON ENVIRONMENT
VENV := build/venv

$(VENV)/bin/python: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

venv: $(VENV)/bin/python

model-test: $(VENV)/bin/python
	$(VENV)/bin/python -m pytest -q tests/model

# DATASHEET CURVES AND TABLE
# From one sign-off run folder of the models configuration, named in LABEL.
RUN ?= build/signoff/hiprange_sense
LABEL ?= local sign-off run

datasheet-plots: $(VENV)/bin/python
	$(VENV)/bin/python scripts/plot_datasheet.py $(RUN) "$(LABEL)"
	$(VENV)/bin/python scripts/characteristics_table.py $(RUN) "$(LABEL)" > doc/characteristics_table.rst
	$(VENV)/bin/python scripts/plot_search.py $(RUN)/spec/channel_tissue/tt_rload_7071/search.dat \
		doc/plots/search_tissue_7071.png --title "channel_tissue, tt, 7.07 kOhm, $(LABEL) ($(EXTRACTED))"

# The drawn blocks with a layout key in signoff/hiprange_sense.toml are
# simulated from their extracted layouts in every channel run, and the other
# blocks from their schematics. The list is read from those keys.
SIMULATED_LAYOUTS := $(shell sed -n 's|^layout = "build/layout/\(.*\)\.gds"$$|\1|p' signoff/hiprange_sense.toml)
EXTRACTED := $(subst $(eval) ,$(comma) ,$(SIMULATED_LAYOUTS)) extracted, other blocks schematic

# MAIN JOB
# The whole channel at the typical corner for the middle tissue load.
CHANNEL_RUN := build/signoff/channel/spec/channel_tissue/tt_rload_7071.0

channel: all $(VENV)/bin/python
	signoff sim signoff/hiprange_sense.toml channel_tissue --corner tt --at rload=7071 --out build/signoff/channel
	$(VENV)/bin/python scripts/plot_search.py $(CHANNEL_RUN)/search.dat build/channel_search.png \
		--title "channel_tissue, tt, 7.07 kOhm ($(EXTRACTED))"
	@echo "search plot: build/channel_search.png"

# CORNER CROSSINGS
# Each block's shortest bench at the crossings of the supply, temperature and
# process ranges that the sign-off corners leave out, then the whole channel
# at its lowest loads at one crossing. Outside CI. A missed row still leaves
# its table, so a failing crossing is recorded, not hidden.
CROSSINGS := ss_low_cold ss_low_hot ff_low_hot ff_high_cold ss_passives_low ff_passives_high
CROSSING_BENCHES := injector cm_loop cm_startup pga_loop pga_ota_dc pga_noise comparator_trip comparator_noise
CROSSING ?= ss_low_hot

crossings: all
	for crossing in $(CROSSINGS); do \
		signoff sim crossings/hiprange_sense.toml $(CROSSING_BENCHES) --corner $$crossing \
			--samples 0 -j 6 --out build/crossings/$$crossing > build/crossings_$$crossing.log 2>&1; \
		tail -n 1 build/crossings_$$crossing.log; \
	done
	$(PYTHON) scripts/crossings_table.py build/crossings $(CROSSINGS) > doc/crossings_table.rst

crossings-channel: all
	signoff sim crossings/hiprange_sense.toml channel_tissue --corner $(CROSSING) --at rload=1000 \
		--out build/crossings/channel_tissue_$(CROSSING)
	signoff sim crossings/hiprange_sense.toml channel_load --corner $(CROSSING) --at rload=100 \
		--out build/crossings/channel_load_$(CROSSING)

clean:
	rm -rf build
