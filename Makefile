# viobiq build and test

SIGNOFF ?= signoff
VENV := build/venv
PYTHON := $(VENV)/bin/python3
STAMP := $(VENV)/installed

# The benches' measurement scripts run as python3, so the venv comes first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias_ref bias_mirror core outputs
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/filter.spice
BENCHES := ac function wake thd power pd startup supply enable model
OSDI := build/model/viobiq.osdi
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all netlists sweeps sizing schematics layout layout-png model plots typ test pytest signoff \
	iref-table crossings model-records clean

all: netlists sizing model typ

# The project's own Python, so that a new checkout needs only python3 with its venv module
$(STAMP): requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check --no-cache-dir -r requirements.txt
	@touch $@

netlists: $(NETLISTS)

# filter is the drawn block: its SPICE level with the two leaves that it holds
build/netlist/filter.spice: spice/filter.spice build/netlist/core.spice build/netlist/outputs.spice
	cat $^ > $@

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(@D) -N $(@F) $<
	@test -s $@

sweeps: $(STAMP)
	$(PYTHON) -m sizing sweep
	$(PYTHON) -m sizing fit

sizing: sweeps
	$(PYTHON) -m sizing size

# core, outputs and bias_mirror are typed out from the sizing output; commit them after this
schematics: sizing
	$(PYTHON) xschem/generate.py --sizes build/sizing/core_sizes.json

# The drawn blocks follow the sizing output, so a re-size needs only this rerun
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := build/gds/filter.gds build/gds/bias_ref.gds build/gds/bias_mirror.gds

layout: $(LAYOUTS)

build/sizing/core_sizes.json:
	$(MAKE) sizing

build/gds/%.gds: layout/%.tcl layout/draw.tcl build/sizing/core_sizes.json build/netlist/%.spice
	@mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1 || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@

layout-png: $(LAYOUTS)
	klayout -zz -rd filter=build/gds/filter.gds -rd bias_ref=build/gds/bias_ref.gds \
	  -rd bias_mirror=build/gds/bias_mirror.gds -rd out=doc/layout.png -r layout/picture.py

model: $(OSDI)

$(OSDI): model/viobiq.va
	@mkdir -p $(@D)
	openvaf $< -o $@
	@test -s $@

# every bench once at the typical corner
typ: netlists layout model $(STAMP)
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim signoff/viobiq.toml $$bench --corner tt --samples 0 || exit 1; \
	done

pytest: netlists sizing
	$(PYTHON) -m pytest -q

signoff: netlists layout model $(STAMP)
	@status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

test: pytest signoff

# doc/response.png from the last signoff run of signoff/viobiq.toml
plots: $(STAMP)
	PYTHONPATH=. $(PYTHON) doc/plots.py

# each block's short benches once at the crossings of the specification's ranges, outside CI.
# One signoff sim a bench takes every crossing, three at a time.
CROSSING_BENCHES := ac function thd supply startup wake stack
CROSSINGS := slow $(shell awk '/^\[\[corner\]\]/ {c = 1} c && /^name/ {gsub(/^name = "|"$$/, ""); print; c = 0}' crossings/crossings.toml)
comma := ,
empty :=
space := $(empty) $(empty)

crossings: netlists layout $(STAMP)
	@rm -rf build/crossings && mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  corners="$(subst $(space),$(comma),$(CROSSINGS))"; \
	  [ $$bench != ac ] || corners="tt,$$corners"; \
	  flags="--samples 0 -j 3"; [ $$bench != stack ] || flags="$$flags --schematic"; \
	  echo "$$bench"; \
	  $(SIGNOFF) sim crossings/crossings.toml $$bench --corner $$corners $$flags \
	    > build/crossings/$$bench.log 2>&1; \
	  cp build/signoff/crossings.sim.$$bench/spec/values.csv build/crossings/$$bench.csv 2>/dev/null; \
	done; true
	$(PYTHON) doc/crossings.py build/crossings --benches $(CROSSING_BENCHES)

# two-tone and THD against amplitude on the model, from a model-bench run at each corner
# (outside CI); the transistor points use the same run's extracted netlist
model-records: netlists layout model $(STAMP)
	@rm -rf build/records/model && mkdir -p build/records/model
	@for corner in tt slow fast; do \
	  $(SIGNOFF) sim signoff/viobiq.toml model --corner $$corner --samples 0 || exit 1; \
	  cp -r build/signoff/viobiq.sim.model/spec/model/$$corner build/records/model/; \
	done
	PYTHONPATH=. $(PYTHON) -m model.records build/records/model --out doc

# the noise and supply-rejection records at the sign-off's corners, outside CI. A corner that
# fails is left for meas.records to list with its reason, so the loop goes on past it.
RECORD_CORNERS := tt slow fast

.PHONY: noise psrr

noise psrr: netlists layout $(STAMP)
	@rm -rf build/records/$@ && mkdir -p build/records/$@
	@for corner in $(RECORD_CORNERS); do \
	  echo "$@ $$corner"; \
	  rm -rf build/signoff/records.sim.$@; \
	  $(SIGNOFF) sim records/records.toml $@ --corner $$corner --samples 0 \
	    > build/records/$@/$$corner.log 2>&1 || true; \
	  cp -r build/signoff/records.sim.$@/spec/$@/$$corner build/records/$@/ 2>/dev/null || true; \
	done
	$(PYTHON) -m meas.records $@ build/records/$@

# design values of the reference current for the benches' guard
iref-table: netlists $(STAMP)
	$(PYTHON) -m meas.iref_table

clean:
	rm -rf build

# Magic's resistance extraction of the drawn blocks, simulated against sign-off's extraction
# (outside CI). Each view has its own configuration, so its runs stay in build/rc. signoff sim
# exits 1 when a row is unmet, which the resistance view may be, so rc.table judges each run by
# its figures instead.
RC_CELLS ?= filter bias_ref bias_mirror
RC_CONFIG ?= signoff/viobiq.toml
RC_LEVELS ?=
RC_LAYOUTS ?= $(RC_CELLS:%=build/gds/%.gds)
RC_VIEWS := rc short wiring c

.PHONY: rc

rc: netlists $(RC_LAYOUTS) $(STAMP)
	@rm -rf build/rc && mkdir -p build/rc
	$(SIGNOFF) extract $(RC_CONFIG) $(RC_CELLS) -j 3 --to build/rc/c --out build/rc/extract
	$(PYTHON) -m rc.flow build/rc --config $(RC_CONFIG) --cells $(RC_CELLS) --levels $(RC_LEVELS)
	@for view in $(RC_VIEWS); do \
	  echo "rc $$view"; \
	  $(SIGNOFF) sim build/rc/$$view.toml ac function op --corner tt,slow --samples 0 -j 3 \
	    --out build/rc/sim/$$view > build/rc/$$view.log 2>&1 || true; \
	done
	@for view in raw signoff-rc; do \
	  [ -f build/rc/$$view.toml ] || continue; \
	  echo "rc $$view"; \
	  $(SIGNOFF) sim build/rc/$$view.toml ac --corner tt,slow --samples 0 -j 3 \
	    --out build/rc/sim/$$view > build/rc/$$view.log 2>&1 || true; \
	done
	$(PYTHON) -m rc.table build/rc --config $(RC_CONFIG) --cells $(RC_CELLS) --out doc/rc.md
