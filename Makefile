# errfreefold build and test entry points

PDK_ROOT ?= /opt/pdk
CONFIG = signoff/errfreefold.toml
CELLS = $(wildcard cells/*.spice)
KLAYOUT = KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout PDK_ROOT=$(PDK_ROOT) klayout -zz

.PHONY: all venv probes layout layout-picture test behav signoff plots converter skew crossed clean

# Python packages in a venv of our own, since Debian's python3 refuses pip into the system (PEP 668).
# It goes first on every recipe's PATH, so the benches' python3 under signoff is the venv's too.
VENV = build/venv
PYTHON = $(VENV)/bin/python3
export PATH := $(abspath $(VENV))/bin:$(PATH)

all: probes layout

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

probes: build/probes/efold_top.vce.inc

build/probes/efold_top.vce.inc: benches/vce_probes.py $(CELLS) | $(VENV)/installed
	$(PYTHON) benches/vce_probes.py efold_top xadc $@

# core cells from the kit's PCells: efold_preamp, efold_interp and efold_fold
# the strap resistances it prints, and the DNL and INL they imply
layout: | $(VENV)/installed
	mkdir -p build/gds
	$(KLAYOUT) -rd out=build/gds -r layout/core.py > build/gds/straps.txt || { cat build/gds/straps.txt; exit 1; }
	cat build/gds/straps.txt
	$(PYTHON) benches/strap_inl.py build/gds/straps.txt

layout-picture: layout
	$(PYTHON) layout/plot.py --height 640 doc/core_layout.png build/gds/efold_fold.gds build/gds/efold_interp.gds build/gds/efold_preamp.gds

test: all
	$(PYTHON) -m pytest -q tests

# behavioural view against its self-checking testbench in Icarus
BEHAV = build/behav
behav:
	mkdir -p $(BEHAV)
	iverilog -g2012 -Wall -o $(BEHAV)/errfreefold_tb.vvp behav/errfreefold.sv tests/behav/errfreefold_tb.sv
	vvp -n $(BEHAV)/errfreefold_tb.vvp > $(BEHAV)/errfreefold_tb.log || { cat $(BEHAV)/errfreefold_tb.log; exit 1; }
	cat $(BEHAV)/errfreefold_tb.log
	grep -q '^PASS' $(BEHAV)/errfreefold_tb.log && ! grep -q '^FAIL' $(BEHAV)/errfreefold_tb.log

signoff: all
	signoff run $(CONFIG)

# datasheet plots from the run folders of `make signoff` or CI, without simulating
RUNS = build/signoff/errfreefold/spec
plots: | $(VENV)/installed
	$(PYTHON) doc/plots.py --dnl $(RUNS)/dnl --sine $(RUNS)/sine/tt --bw $(RUNS)/bw/slow_temp_-20 $(RUNS)/bw/slow_temp_85 \
		--model $(RUNS)/model/tt --agree $(RUNS)/agree/tt --out doc

# the plot goes to build/, so that a run of the set-up leaves the committed doc/sine_tt.png alone
converter: all
	signoff sim $(CONFIG) sine --corner tt
	$(PYTHON) benches/plot_sine.py build/signoff/errfreefold.sim.sine/spec/sine/tt build/sine_tt.png

# ENOB near 1.9 GHz against the comparator clock skew, 13 runs of 34 ns, three at a time
skew: all
	signoff sim $(CONFIG) skew --corner tt --at delta=-10p,0,10p,20p -j 3 --out build/skew/tt
	signoff sim $(CONFIG) skew --corner slow --at delta=-10p,0,10p,15p,20p -j 3 --out build/skew/slow
	signoff sim $(CONFIG) skew --corner fast --at delta=0,10p,15p,20p -j 3 --out build/skew/fast

# The model against the transistors at 531.25 and 1906.25 MHz at every corner, one corner at a
# time because each already runs two converter transients beside its block decks. Outside CI.
.PHONY: agree-corners
agree-corners: all
	signoff sim $(CONFIG) agree --corner tt,slow,fast -j 1 --out build/agree-corners

# Block benches at the crossed corners, and the ramp at the two crossings at 3.6 V and -20 C,
# where HBT Vce is highest. Outside CI: the configuration is not in signoff/.
CROSSED = benches/crossed/crossed.toml
CROSSINGS = slow_cold_high,fast_hot_low,fast_wcs_passives,slow_bcs_passives

# The ramp runs even when a block bench fails, and the target fails if either did.
crossed: all
	status=0; \
	signoff sim $(CROSSED) th_step fold_step fine_dc bw droop dnl logic --corner $(CROSSINGS) --samples 0 -j 3 --out build/crossed/blocks || status=1; \
	signoff sim $(CROSSED) ramp --corner fast_wcs_passives,slow_cold_high --at temp=-20 -j 2 --out build/crossed/ramp || status=1; \
	exit $$status

clean:
	rm -rf build
