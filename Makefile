# errfreefold build and test entry points

PYTHON ?= python3
CONFIG = signoff/errfreefold.toml
CELLS = $(wildcard cells/*.spice)

.PHONY: all probes test signoff converter skew crossed clean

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

# ENOB near 1.9 GHz against the comparator clock skew, 15 runs of 34 ns, three at a time
skew: all
	signoff sim $(CONFIG) skew --corner tt --at delta=0,20p,30p,40p,50p -j 3 --out build/skew/tt
	signoff sim $(CONFIG) skew --corner slow --at delta=0,20p,30p,40p,50p,60p -j 3 --out build/skew/slow
	signoff sim $(CONFIG) skew --corner fast --at delta=0,20p,30p,40p -j 3 --out build/skew/fast

# Block benches at the crossed corners, and one ramp at the crossing with the highest Vce.
# Outside CI: the configuration is not in signoff/.
CROSSED = benches/crossed/crossed.toml
CROSSINGS = slow_cold_high,fast_hot_low,fast_wcs_passives,slow_bcs_passives

crossed: all
	signoff sim $(CROSSED) th_step fold_step fine_dc bw droop dnl logic --corner $(CROSSINGS) --samples 0 -j 3 --out build/crossed/blocks
	signoff sim $(CROSSED) ramp --corner fast_wcs_passives --at temp=-20 -j 1 --out build/crossed/ramp

clean:
	rm -rf build
