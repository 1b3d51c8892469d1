# NEVA-BIAS

CONFIG := signoff/neva_bias.toml
CORNER ?= tt_3v3_27
PYTHON ?= python3

SETUP := build/setup.done

.PHONY: all setup build sizing layout model model-test model-sweep typical test signoff blocks crossings limit-cycle datasheet clean

all: build test

# Verilator and the Python packages, installed once where the machine lacks them
setup: $(SETUP)

$(SETUP): requirements.txt scripts/setup.sh scripts/requirements_met.py
	sh scripts/setup.sh
	mkdir -p build
	touch $@

build: sizing layout model

sizing: $(SETUP)
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay_table.py

# drawn core
layout: $(SETUP)
	$(PYTHON) layout/neva_core.py --out build/gds/neva_core.gds

# real-number pump model, built by Verilator
model: $(SETUP)
	$(PYTHON) -m measure.model build build/model

# closed-form checks of the model and its V_T spread at typical values
model-test: model
	build/model/obj_n5/neva_model

# start-up and efficiency over stage count, flyer, supply and temperature, written to doc/model_sweep.md
model-sweep: layout
	$(PYTHON) scripts/model_sweep.py --out doc/model_sweep.md

# start-up and regulation at typical, figures printed and a plot written to build/typical.png
typical: layout
	signoff sim $(CONFIG) startup reg --corner $(CORNER) -j 2 --out build/typical
	$(PYTHON) scripts/plot_typical.py --corner $(CORNER) --run build/typical --out build/typical.png

test: $(SETUP) model-test
	$(PYTHON) -m pytest -q

signoff: layout
	signoff run $(CONFIG)

# crossing runs of each block's shortest bench, recorded in doc/crossings.md
crossings: layout
	$(PYTHON) scripts/crossings.py --out doc/crossings.md

# regulation limit cycle at the three corners, plotted to doc/limit_cycle.png
limit-cycle: layout
	signoff sim $(CONFIG) reg --corner tt_3v3_27,ss_3v0_m10,ff_3v6_70 -j 3
	$(PYTHON) scripts/plot_datasheet.py --only limit_cycle --reg build/signoff/neva_bias.sim.reg

# datasheet table and plots from one run folder of `signoff run` (the CI run) and the trim transfer records
DATASHEET_RUN ?= build/signoff/neva_bias
DATASHEET_COMMIT ?= $(shell git rev-parse --short HEAD)
SCHEMATIC_RUN ?= build/schematic_run
SCHEMATIC_COMMIT ?= 8ab79a1
TRANSFER_RUN ?= build/trim_transfer
TRANSFER_COMMIT ?= $(shell git rev-parse --short HEAD)
REGULATED_RUN ?= build/trim_regulated
REGULATED_COMMIT ?= $(shell git rev-parse --short HEAD)
MODEL ?=
datasheet: layout
	$(PYTHON) scripts/datasheet_table.py \
	    --run schematic $(SCHEMATIC_RUN)/spec/values.csv $(SCHEMATIC_COMMIT) "signoff sim $(CONFIG) BENCHES --schematic --corner tt_3v3_27,ss_3v0_m10,ff_3v6_70" \
	    --run extracted $(DATASHEET_RUN)/spec/values.csv $(DATASHEET_COMMIT) "signoff run $(CONFIG)" \
	    $(if $(MODEL),--run model $(DATASHEET_RUN)/spec/values.csv $(DATASHEET_COMMIT) "signoff run $(CONFIG)")
	$(PYTHON) scripts/plot_datasheet.py --startup $(DATASHEET_RUN) --reg $(DATASHEET_RUN) --trim $(DATASHEET_RUN) \
	    --commit $(DATASHEET_COMMIT) --transfer $(TRANSFER_RUN) --commit-of trim_transfer=$(TRANSFER_COMMIT) \
	    $(if $(REGULATED_RUN),--regulated $(REGULATED_RUN) --commit-of trim_regulated=$(REGULATED_COMMIT))

# designers' block benches at one corner
BLOCKS := clk_phases clk_driver stage_transfer ladder_open core_open ladder_stress comp_offset comp_delay div_step macro_no_bias macro_no_vref
blocks: layout
	for bench in $(BLOCKS); do signoff sim benches/blocks/blocks.toml $$bench --corner $(CORNER) || exit 1; done

clean:
	rm -rf build
