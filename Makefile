# leitho make targets

VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/leitho.toml
LAYOUT := build/layout/bipolar_core.gds

# benches and post scripts run python3 from PATH, so put the project's own first
export PATH := $(abspath $(VENV))/bin:$(PATH)
CORNERS := typical slow_cold fast_hot
SEEDS ?= 20
JOBS ?= 6

.PHONY: all setup netlists tables sweeps alpha fit typ corners crossings mismatch test signoff pending check layout layout-gds layout-plot flow flow-plot trim datasheet clean tools

all: check

# project Python with numpy and pytest, built on first use
setup: $(PYTHON)

$(PYTHON): requirements.txt
	@echo "building $(VENV)"
	/usr/bin/env -u VIRTUAL_ENV python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	@touch $(PYTHON)
	@echo "set up $(VENV); the make targets use it"

# fail early on a missing kit or simulator
tools: $(PYTHON)
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set"; exit 1; }
	@test -d "$(PDK_ROOT)/sky130A" || { echo "error: no sky130A under PDK_ROOT=$(PDK_ROOT)"; exit 1; }
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }

# rebuild the generated netlists and check them against the committed ones
netlists: $(PYTHON)
	@echo "checking generated netlists"
	@mkdir -p build/netlists
	$(PYTHON) -m leitho.ladder build/netlists/trim_ladder.spice
	$(PYTHON) -m leitho.scnet build/netlists/sc_network.spice
	@cmp build/netlists/trim_ladder.spice circuit/trim_ladder.spice || { echo "error: circuit/trim_ladder.spice is stale"; exit 1; }
	@cmp build/netlists/sc_network.spice circuit/sc_network.spice || { echo "error: circuit/sc_network.spice is stale"; exit 1; }

tables: tools
	$(PYTHON) -m leitho.tables build/tables

sweeps: tools
	$(PYTHON) -m leitho.sweep build/sweeps

alpha: sweeps
	$(PYTHON) -m leitho.alpha typical=build/sweeps/typical.csv slow_cold=build/sweeps/slow_cold.csv fast_hot=build/sweeps/fast_hot.csv

fit: sweeps
	$(PYTHON) -m leitho.fit build/sweeps/typical.csv --alpha $$($(PYTHON) -m leitho.scnet --alpha)

typ: tools layout-gds
	signoff sim $(CONFIG) sensor --corner typical

corners: tools layout-gds
	@mkdir -p runs
	@echo "make corners of commit $$(git rev-parse --short HEAD)" > runs/corners.txt
	signoff sim $(CONFIG) sensor --corner $$(echo $(CORNERS) | tr ' ' ,) -j 3 --out build/corners 2>&1 | tee -a runs/corners.txt

# each block's shortest bench at the four crossings, outside CI
CROSSING_BENCHES := bias_loop bias_startup core_dvbe ota1_ac ota2_ac latch phase_generator trim_step sensor
crossings: tools layout-gds
	@mkdir -p runs
	@echo "make crossings of commit $$(git rev-parse --short HEAD), sensor for 16 clocks" > runs/crossings.txt
	@for crossing in "slow_cold vdd=1.98" "fast_hot vdd=1.62" "ss_passives_low" "ff_passives_high"; do \
	  set -- $$crossing; \
	  echo "== crossing $$crossing" | tee -a runs/crossings.txt; \
	  LEITHO_CLOCKS=16 signoff sim benches/studies.toml $(CROSSING_BENCHES) --corner $$1 \
	    $${2:+--at $$2} --samples 0 -j 3 --out build/crossings/$$1 2>&1 | tee -a runs/crossings.txt; \
	done

mismatch: tools layout-gds
	@mkdir -p runs
	@echo "make mismatch of commit $$(git rev-parse --short HEAD), sensor at typical over $(SEEDS) seeds" > runs/mismatch.txt
	signoff sim benches/studies.toml sensor --corner typical --samples $(SEEDS) -j $(JOBS) --out build/mismatch 2>&1 | tee -a runs/mismatch.txt
	$(PYTHON) -m leitho.runs build/mismatch | tee -a runs/mismatch.txt

test: $(PYTHON)
	$(PYTHON) -m pytest tests

signoff: tools layout-gds
	signoff run $(CONFIG)

pending:
	@echo "pending (signoff/pending):"
	@cat signoff/pending

# every stage in order, each timed
check: $(PYTHON)
	@for stage in tools netlists test layout signoff pending; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$stage || exit 1; \
	  echo "stage $$stage took $$(( $$(date +%s) - start )) s"; \
	done

# draw the bipolar core
# The venv is an order-only prerequisite, so a fault's copy of the build is never reinstalled.
layout-gds: | $(PYTHON)
	$(PYTHON) layout/bipolar_core.py $(LAYOUT)

# check the drawn core whole, then repeat its DRC, LVS and wiring lines
layout: tools layout-gds
	@status=0; signoff run signoff/core.toml -v > build/layout/core.txt 2>&1 || status=$$?; \
	cat build/layout/core.txt; \
	echo "drawn core (build/layout/core.txt):"; \
	grep -E '^(PASS|FAIL) +(drc|lvs|pex) |^ +(pass|fail) bipolar_core' build/layout/core.txt; \
	exit $$status

# render the drawn core for the docs
layout-plot: layout-gds
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE, a Python with the klayout module, is not set"; exit 1; }
	$(PYTHON_EXE) layout/render.py $(LAYOUT) doc/plots/bipolar_core.png

# the trim controller through the stock OpenROAD flow, outside signoff
FLOW_RUN := build/flow
flow:
	SIGNOFF_DIR=$(FLOW_RUN) bash flow/run.sh

# render the routed controller for the docs
flow-plot:
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE, a Python with the klayout module, is not set"; exit 1; }
	@test -f $(FLOW_RUN)/results/sky130hd/trim_controller/base/6_final.gds || { echo "error: run make flow first"; exit 1; }
	$(PYTHON_EXE) layout/render.py $(FLOW_RUN)/results/sky130hd/trim_controller/base/6_final.gds doc/plots/trim_controller.png 640 640

trim:
	@echo "make trim: the real-number model and the trim controller are not built yet (listed in signoff/pending)"; exit 2

datasheet:
	@echo "make datasheet: the datasheet is not built yet (listed in signoff/pending)"; exit 2

clean:
	rm -rf build
