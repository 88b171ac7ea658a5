CONFIG ?= signoff/weylift.toml
BENCH ?= trimmed_part
CORNER ?= tt
SAMPLES ?= 0
PYTHON ?= python3
JOBS ?= 3
LAYOUT_CELLS = weylift_outpair weylift_levelup weylift_core

.PHONY: all deps signoff test sim long-hold plots layout lock clean

all: signoff

signoff: deps
	signoff run $(CONFIG)

deps:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet pytest

test: deps
	$(PYTHON) -m pytest -q tests

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

long-hold:
	signoff sim benches/long_hold.toml tb_long_hold --corner tt,slow,fast --at vpp=9,10 --samples 0 -j $(JOBS) --out build/long_hold/corners
	signoff sim benches/long_hold_crossings.toml tb_long_hold --samples 0 -j $(JOBS) --out build/long_hold/crossings
	$(PYTHON) doc/long_hold.py

plots:
	$(PYTHON) -m pip show matplotlib >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/results_table.py

layout:
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/weylift_core.tcl </dev/null
	for cell in $(LAYOUT_CELLS); do klayout -zz -r layout/picture.py -rd cell=$$cell || exit 1; done

lock:
	signoff lock

clean:
	rm -rf build
