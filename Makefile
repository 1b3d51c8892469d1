# NEVA-BIAS

CONFIG := signoff/neva_bias.toml
CORNER ?= tt_3v3_27
PYTHON ?= python3

.PHONY: all build sizing layout typical test signoff blocks crossings limit-cycle datasheet clean

all: build test

build: sizing layout

sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay_table.py

# drawn core
layout:
	$(PYTHON) layout/neva_core.py --out build/gds/neva_core.gds

# start-up and regulation at typical, figures printed and a plot written
typical:
	signoff sim $(CONFIG) startup --corner $(CORNER)
	signoff sim $(CONFIG) reg --corner $(CORNER)
	$(PYTHON) scripts/plot_typical.py --corner $(CORNER) --out doc/typical.png

test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

# crossing runs of each block's shortest bench, recorded in doc/crossings.md
crossings:
	$(PYTHON) scripts/crossings.py --out doc/crossings.md

# regulation limit cycle at the three corners, plotted to doc/limit_cycle.png
limit-cycle:
	signoff sim $(CONFIG) reg --corner tt_3v3_27,ss_3v0_m10,ff_3v6_70 -j 3
	$(PYTHON) scripts/plot_datasheet.py --only limit_cycle --reg build/signoff/neva_bias.sim.reg

# datasheet table and plots from one run folder of `signoff run` (the CI run) and the trim transfer records
DATASHEET_RUN ?= build/signoff/neva_bias
DATASHEET_COMMIT ?= $(shell git rev-parse --short HEAD)
SCHEMATIC_RUN ?= build/schematic_run
SCHEMATIC_COMMIT ?= ca12283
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
