# HOHGRID: `make` draws every test instance, `make test` runs pytest, the layout checks and sign-off.

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
STAMP := $(VENV)/.installed

CONFIGS := signoff/primitives.toml signoff/similarity.toml
SINGLE_NET := tap_p:VSS tap_p_long:VSS tap_n:VDD ring_psub:VSS ring_nwell:VDD

.PHONY: all venv layouts model views variants signoff test pytest check-nets check-layout \
        check-schematic check-model mc500 crossings datasheet check-datasheet clean

all: layouts

$(STAMP): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PY) -m pip install --quiet --no-cache-dir -e ".[test]"
	touch $@

venv: $(STAMP)

# The behavioural model, which every similarity bench loads (the model bench runs it), so a
# fault's copy gets it from the same build as its layouts.
OSDI := build/models/similarity.osdi

$(OSDI): models/similarity.va models/similarity_params.vams
	@mkdir -p $(dir $@)
	openvaf models/similarity.va -o $@

model: $(OSDI)

layouts: $(STAMP) $(OSDI)
	$(PY) -m hohgrid.build
	$(PY) -m hohgrid.sizing.netlist --out build/cell
	$(PY) -m hohgrid.cells.similarity --out build
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc hohgrid/views/lef.tcl < /dev/null

# copy the built netlists and schemas over the committed ones, after a change
views: layouts
	cp build/netlist/*.spice netlist/primitives/
	cp build/cell/*.spice netlist/
	cp build/schemas/*.json schemas/
	cp build/lef/similarity.lef lef/

# both variants under the cell name, for benches/study/variants/variants.toml. Variant A
# has no loop, so its mc deck leaves out the two lines that read V(NS).
variants: $(STAMP)
	$(PY) -m hohgrid.sizing.netlist --variant A --name similarity --out build/variants/a
	$(PY) -m hohgrid.sizing.netlist --variant B --name similarity --out build/variants/b
	cp benches/mc.sp build/variants/b/mc.sp
	grep -v -e 'xdut.ns' -e '^echo "loop' benches/mc.sp > build/variants/a/mc.sp

check-layout: layouts
	$(PY) -m hohgrid.checks.layout build/gds/*.gds

check-schematic: $(STAMP)
	$(PY) -m hohgrid.checks.schematic

check-nets: layouts
	@for item in $(SINGLE_NET); do \
	  cell=$${item%%:*}; port=$${item##*:}; \
	  $(PY) -m hohgrid.checks.single_net build/gds/$$cell.gds $$cell $$port || exit 1; \
	done

# the compiled model and the relation against the extracted cell at tt, 27 C, 1.2 V
check-model: layouts
	signoff extract signoff/similarity.toml similarity
	$(PY) -m hohgrid.model check

pytest: $(STAMP)
	$(PY) -m pytest -q

signoff: layouts
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: pytest check-layout check-schematic check-nets check-model signoff check-datasheet

# 500 mismatch samples of the mc bench on the extracted cell, outside CI. signoff sim
# starts runs in parallel, so start make under taskset to keep it on its own cores. A
# failed run also fails the summary, which then names its sample.
MC500_SAMPLES := 500
MC500_RUN := build/signoff/similarity.sim.mc/spec

mc500: layouts
	@mkdir -p build/mc500
	@$(PY) -m hohgrid.progress $(MC500_RUN)/mc --total $(MC500_SAMPLES) --label mc500 & watcher=$$!; \
	signoff sim signoff/similarity.toml mc --samples $(MC500_SAMPLES); status=$$?; \
	kill $$watcher 2>/dev/null; \
	$(PY) benches/study/mc500.py $(MC500_RUN) --samples $(MC500_SAMPLES) > build/mc500/summary.txt \
	  || exit 1; \
	cat build/mc500/summary.txt; exit $$status

# The dc, headroom and step benches on the extracted cell at every corner crossing, and
# the mirror ratios of the schematic when cold at 1.08 V. Run it under taskset with JOBS
# cores.
JOBS ?= 2
CROSSINGS := benches/study/crossings/crossings.toml
CROSSING_CORNERS := tt_low,tt_high,ss_low,ss_high,ff_low,ff_high,sf_low,sf_high,fs_low,fs_high
CROSSING_TEMPS := -40,85
CROSSING_SUPPLIES := 1.08,1.32
# the mirror-ratio study takes at most three workers
RATIO_JOBS = $(shell if [ $(JOBS) -gt 3 ]; then echo 3; else echo $(JOBS); fi)
CROSSING_ROWS := peak_error,width_ratio,peak_change,supply,tail,vds_mi1,input_headroom,vsd_mpa,top_headroom,overshoot,settling,glitch

# 10 corners, 2 temperatures, 2 supplies and 3 benches
CROSSING_RUNS := 120

# each step runs even when one before it failed, so that every figure is printed
crossings: layouts
	@status=0; \
	$(PY) -m hohgrid.progress build/signoff/crossings/spec --total $(CROSSING_RUNS) \
	  --label crossings & watcher=$$!; \
	signoff sim $(CROSSINGS) dc headroom step --corner $(CROSSING_CORNERS) --at temp=$(CROSSING_TEMPS) \
	  --at vdd=$(CROSSING_SUPPLIES) -j $(JOBS) --out build/signoff/crossings || status=1; \
	kill $$watcher 2>/dev/null; \
	$(PY) benches/study/crossings/crossings.py build/signoff/crossings/spec/values.csv \
	  --config $(CROSSINGS) --corners $(CROSSING_CORNERS) --temp=$(CROSSING_TEMPS) \
	  --vdd $(CROSSING_SUPPLIES) --rows $(CROSSING_ROWS) || status=1; \
	$(PY) benches/study/mirror_ratios.py B --temp -40 --vdd 1.08 --workers $(RATIO_JOBS) || status=1; \
	exit $$status

# The datasheet from the tables of the last sign-off of the similarity cell (make signoff),
# and its check against them, which CI runs right after that sign-off.
DATASHEET := $(PY) -m hohgrid.views.datasheet build/signoff/similarity --config signoff/similarity.toml \
  --out doc/datasheet

datasheet: $(STAMP)
	$(DATASHEET)

check-datasheet: $(STAMP)
	$(DATASHEET) --check

clean:
	rm -rf build spec
