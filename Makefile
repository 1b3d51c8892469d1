# NEVA-BIAS

CONFIG := signoff/neva_bias.toml
CORNER ?= tt_3v3_27
PYTHON ?= python3

.PHONY: all build sizing layout typical test signoff blocks crossings clean

all: build test

build: sizing layout

sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/delay_table.py

# drawn core, and leaf copies without ideal capacitors for its LVS
layout:
	$(PYTHON) layout/neva_core.py --out build/gds/neva_core.gds
	mkdir -p build/lvs
	for cell in neva_clkdrv neva_ladder; do grep -v -i '^c' cells/$$cell.spice > build/lvs/$$cell.spice; done

# start-up and regulation at typical, figures printed and a plot written
typical:
	signoff sim $(CONFIG) startup --corner $(CORNER)
	signoff sim $(CONFIG) reg --corner $(CORNER)
	$(PYTHON) scripts/plot_typical.py --corner $(CORNER) --out doc/typical.png

test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

# designers' block benches at one corner
BLOCKS := clk_phases clk_driver stage_transfer ladder_open ladder_stress comp_offset comp_delay div_pd_release macro_no_bias macro_no_vref
blocks:
	for bench in $(BLOCKS); do signoff sim benches/blocks/blocks.toml $$bench --corner $(CORNER) || exit 1; done

clean:
	rm -rf build
