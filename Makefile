# errfreefold build and test entry points

PYTHON ?= python3
PDK_ROOT ?= /opt/pdk
CONFIG = signoff/errfreefold.toml
CELLS = $(wildcard cells/*.spice)
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout PDK_ROOT=$(PDK_ROOT) klayout -zz

.PHONY: all probes layout layout-picture test signoff converter skew clean

all: probes layout

probes: build/probes/efold_top.vce.inc

build/probes/efold_top.vce.inc: benches/vce_probes.py $(CELLS)
	$(PYTHON) benches/vce_probes.py efold_top xadc $@

# core cells from the kit's PCells: efold_preamp and efold_interp (efold_fold is not drawn yet)
layout:
	$(KLAYOUT) -rd out=build/gds -r layout/core.py

layout-picture: layout
	$(PYTHON) layout/plot.py doc/core_layout.png build/gds/efold_interp.gds build/gds/efold_preamp.gds

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

converter: all
	signoff sim $(CONFIG) sine --corner tt
	$(PYTHON) benches/plot_sine.py build/signoff/errfreefold.sim.sine/spec/sine/tt doc/sine_tt.png

# ENOB near 1.9 GHz against the comparator clock skew, 6 runs of 34 ns
skew: all
	signoff sim $(CONFIG) skew --corner tt --at delta=-10p,0,10p,20p,30p,40p

clean:
	rm -rf build
