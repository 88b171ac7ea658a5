CONFIG ?= signoff/weylift.toml
BENCH ?= trimmed_part
CORNER ?= tt
PYTHON ?= python3

.PHONY: all deps signoff test sim lock clean

all: signoff

signoff: deps
	signoff run $(CONFIG)

deps:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet pytest

test: deps
	$(PYTHON) -m pytest -q tests

sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lock:
	signoff lock

clean:
	rm -rf build
