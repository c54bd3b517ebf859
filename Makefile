# errfreefold build and test entry points

PYTHON ?= python3
CONFIG = signoff/errfreefold.toml
CELLS = $(wildcard cells/*.spice)

.PHONY: all probes test signoff converter skew clean

all: probes

probes: build/probes/efold_top.vce.inc

build/probes/efold_top.vce.inc: benches/vce_probes.py $(CELLS)
	$(PYTHON) benches/vce_probes.py efold_top xadc $@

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
