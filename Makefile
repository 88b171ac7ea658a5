SHELL = /bin/bash
CONFIG ?= signoff/weylift.toml
BENCH ?= trimmed_part
CORNER ?= tt
SAMPLES ?= 0
PYTHON ?= python3
JOBS ?= 3
RUNS ?= build/signoff
LAYOUT_CELLS = weylift_outpair weylift_levelup weylift_core
LAYOUT_VIEWS = build/layout/weylift_levelup.gds build/layout/weylift_outpair.gds
CROSSINGS = slow_hot slow_cold_high fast_cold fast_hot_low slow_passives_low fast_passives_high sf fs
comma = ,
empty =
space = $(empty) $(empty)

# sides of the three C1 units for 1, 2, 3 and 5 pF with the typical MIM model, and the design's 27 um of about 4.4 pF
SAFE_C1_SIDES = 12.75,18.09,22.2,27,28.71
SAFE_START_LENGTHS = 2,4,7,10,13
GP6_STEP_AT = --at vpp=6,7.5,9 --at vddl=4.5,5.0,5.5 --at temp=0,27,70
# the second channel's offset in ns, across a whole VGN2 and the meter's reset at the slow corners
OFFSETS = $(subst $(space),$(comma),$(shell seq 0 36))
OFFSETS_RUN = signoff sim benches/offsets.toml offset_sweep --corner tt,slow,fast,slow_hot --at vpp=9 --at offset=$(OFFSETS) --samples 0 -j $(JOBS) --out build/offsets
SAFE_REGION_RUN = signoff sim benches/safe_region.toml safe_region --corner tt,slow,fast --at vpp=6,9 --at c1_side=$(SAFE_C1_SIDES) --at start_length=$(SAFE_START_LENGTHS) --schematic --samples 0 -j $(JOBS) --out build/safe_region

.PHONY: all deps signoff test sim flow logic long-hold crossings offsets safe-region gp6-step model-parameters energy plots datasheet layout lock clean

all: signoff

signoff: deps $(LAYOUT_VIEWS)
	signoff run $(CONFIG)

deps:
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet pytest

test: deps
	$(PYTHON) -m pytest -q tests

sim: $(LAYOUT_VIEWS)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

flow:
	$(PYTHON) benches/trim_flow.py

logic:
	$(PYTHON) benches/trim_logic.py

long-hold: $(LAYOUT_VIEWS)
	signoff sim benches/long_hold.toml tb_long_hold --corner tt,slow,fast --at vpp=9,10 --samples 0 -j $(JOBS) --out build/long_hold/corners
	signoff sim benches/long_hold_crossings.toml tb_long_hold --samples 0 -j $(JOBS) --out build/long_hold/crossings
	$(PYTHON) doc/long_hold.py

# tb_deadtime and tb_outpair use no {vdd}, which signoff refuses across corners of different VDD, so they run one crossing at a time
crossings: $(LAYOUT_VIEWS)
	rm -rf build/crossings
	status=0; \
	signoff sim signoff/weylift_crossings.toml tb_translator tb_channel tb_pulse tb_gp6_step --corner $(subst $(space),$(comma),$(CROSSINGS)) --schematic --samples 0 -j $(JOBS) --out build/crossings/blocks || status=1; \
	for corner in $(CROSSINGS); do \
	  signoff sim signoff/weylift_crossings.toml tb_deadtime tb_outpair --corner $$corner --schematic --samples 0 -j 2 --out build/crossings/$$corner || status=1; \
	done; \
	signoff sim signoff/weylift_crossings.toml trimmed_part tb_static --schematic --samples 0 -j $(JOBS) --out build/crossings/rows || status=1; \
	$(PYTHON) doc/crossings.py || status=1; \
	exit $$status

offsets:
	$(PYTHON) -m pip show matplotlib >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet matplotlib
	rm -rf build/offsets
	start=$$(date +%s); status=0; \
	$(OFFSETS_RUN) || status=1; \
	$(PYTHON) doc/wait.py --offsets $(OFFSETS) --seconds $$(( $$(date +%s) - start )) --command "$(OFFSETS_RUN)" || status=1; \
	exit $$status

safe-region:
	$(PYTHON) -m pip show matplotlib >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet matplotlib
	rm -rf build/safe_region
	start=$$(date +%s); status=0; \
	$(SAFE_REGION_RUN) || status=1; \
	$(PYTHON) doc/safe_region_record.py --c1-side $(SAFE_C1_SIDES) --start-length $(SAFE_START_LENGTHS) --seconds $$(( $$(date +%s) - start )) --command "$(SAFE_REGION_RUN)" || status=1; \
	exit $$status

# tt, ss and ff come from the sign-off corners and sf and fs from the crossings, each with its own VDD and passives
gp6-step: $(LAYOUT_VIEWS)
	rm -rf build/gp6_step
	status=0; \
	signoff sim signoff/weylift.toml tb_gp6_step --corner tt,slow,fast $(GP6_STEP_AT) --schematic --samples 0 -j $(JOBS) --out build/gp6_step/signoff || status=1; \
	signoff sim signoff/weylift_crossings.toml tb_gp6_step --corner sf,fs $(GP6_STEP_AT) --schematic --samples 0 -j $(JOBS) --out build/gp6_step/crossings || status=1; \
	$(PYTHON) doc/gp6_step.py || status=1; \
	exit $$status

# the committed parameter files come from model_check's fit at each sign-off corner, VPP 9 V
model-parameters: $(LAYOUT_VIEWS)
	rm -rf build/model_parameters
	signoff sim signoff/weylift.toml model_check --corner tt,slow,fast --at vpp=9 --samples 0 -j $(JOBS) --out build/model_parameters
	for corner in tt slow fast; do \
	  file=model/parameters_$$corner.txt; [ $$corner = tt ] && file=model/parameters.txt; \
	  { echo "# copied from the model_check run at $$corner by make model-parameters"; \
	    cat build/model_parameters/spec/model_check/$${corner}_vpp_9.0/parameters.txt; } > $$file || exit 1; \
	done

# corner, VDD, VDDL, parameter file and the tester's code in the model_check run that made the file
ENERGY_CORNERS = tt:1.8:5.0:model/parameters.txt:4 slow:1.62:4.5:model/parameters_slow.txt:5 fast:1.98:5.5:model/parameters_fast.txt:3
ENERGY_CHECK = signoff sim signoff/weylift.toml model_check --corner tt --at vpp=9 --samples 0 -j 1 --out build/energy/model_check
ENERGY_BUILD = iverilog -g2012 -o build/energy/energy.vvp benches/energy.sv model/weylift.sv
ENERGY_RUN = vvp -n build/energy/energy.vvp +parameters=FILE +vdd=VDD +vddl=VDDL +vpp=9 +code=CODE +seed=1 +mode=MODE +out=build/energy/CORNER/MODE.txt

energy: $(LAYOUT_VIEWS)
	$(PYTHON) -m pip show matplotlib >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet matplotlib
	rm -rf build/energy
	mkdir -p build/energy
	start=$$(date +%s); status=0; \
	$(ENERGY_CHECK) || status=1; \
	$(ENERGY_BUILD) || status=1; \
	for entry in $(ENERGY_CORNERS); do \
	  IFS=: read corner vdd vddl file code <<< "$$entry"; \
	  mkdir -p build/energy/$$corner; \
	  ( for mode in rates hold record; do \
	      vvp -n build/energy/energy.vvp +parameters=$$file +vdd=$$vdd +vddl=$$vddl +vpp=9 +code=$$code +seed=1 +mode=$$mode \
	        +out=build/energy/$$corner/$$mode.txt > build/energy/$$corner/$$mode.log || exit 1; \
	    done ) & \
	done; \
	for job in $$(jobs -p); do wait $$job || status=1; done; \
	$(PYTHON) doc/energy.py --seconds $$(( $$(date +%s) - start )) --step "model check at tt" "$(ENERGY_CHECK)" \
	  --step "model build" "$(ENERGY_BUILD)" --step "each corner and mode" "$(ENERGY_RUN)" \
	  $(foreach entry,$(ENERGY_CORNERS),--corner $(entry)) || status=1; \
	exit $$status

plots:
	$(PYTHON) -m pip show matplotlib >/dev/null 2>&1 || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plots.py --runs $(RUNS)
	$(PYTHON) doc/results_table.py --runs $(RUNS)

datasheet:
	$(PYTHON) doc/datasheet.py --runs $(RUNS)

# the script writes every view of the core in one run
$(LAYOUT_VIEWS) &: $(wildcard layout/*.tcl) cells/weylift_levelup.spice cells/weylift_outpair.spice
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/weylift_core.tcl </dev/null

layout: $(LAYOUT_VIEWS)
	for cell in $(LAYOUT_CELLS); do klayout -zz -r layout/picture.py -rd cell=$$cell || exit 1; done

lock:
	signoff lock

clean:
	rm -rf build
