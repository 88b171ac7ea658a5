CONFIG ?= signoff/weylift.toml
BENCH ?= trimmed_part
CORNER ?= tt
SAMPLES ?= 0
PYTHON ?= python3

.PHONY: all deps signoff test sim long-hold plots lock clean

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
	for corner in tt slow fast; do signoff sim benches/long_hold.toml tb_long_hold --corner $$corner --at vpp=9,10 --out build/long_hold/$$corner; done

plots:
	$(PYTHON) -m pip show matplotlib >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/results_table.py

lock:
	signoff lock

clean:
	rm -rf build
