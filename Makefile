# leitho make targets

VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/leitho.toml
DRAWN := bipolar_core sc_network folded_cascode ptat_bias trim_ladder input_exchange sr_latch strongarm_latch
LAYOUT := build/layout/bipolar_core.gds

# benches and post scripts run python3 from PATH, so put the project's own first
export PATH := $(abspath $(VENV))/bin:$(PATH)
CORNERS := typical slow_cold fast_hot
comma := ,
CORNER_LIST := $(subst $(eval) ,$(comma),$(CORNERS))
SEEDS ?= 20
JOBS ?= 6

.PHONY: all setup netlists tables sweeps alpha fit typ corners crossings mismatch settings trim-symmetry trim-words network model-case model-curves curvature fast-mode loopgain test signoff pending check layout layout-gds kit-rules layout-plot flow flow-plot trim datasheet clean tools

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
	@command -v iverilog >/dev/null || { echo "error: iverilog is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }

# rebuild the generated netlists and check them against the committed ones
netlists: $(PYTHON)
	@echo "checking generated netlists"
	@mkdir -p build/netlists
	$(PYTHON) -m leitho.ladder build/netlists/trim_ladder.spice
	$(PYTHON) -m leitho.scnet build/netlists/sc_network.spice
	@cmp build/netlists/trim_ladder.spice circuit/trim_ladder.spice || { echo "error: circuit/trim_ladder.spice is stale"; exit 1; }
	@cmp build/netlists/sc_network.spice circuit/sc_network.spice || { echo "error: circuit/sc_network.spice is stale"; exit 1; }
	$(PYTHON) -m leitho.reader_fit build/netlists/reading_fit.svh
	@cmp build/netlists/reading_fit.svh rtl/reading_fit.svh || { echo "error: rtl/reading_fit.svh is stale"; exit 1; }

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

# the sensor's 256-clock reading at the bench's tolerance and at one four times tighter, outside CI
# A case is CORNER, CORNER:VDD or CORNER:VDD:SEED, where SEED draws the kit's mismatch by that seed.
# Every case runs at once, and each runs its two simulations side by side.
SETTINGS_CASES ?= typical slow_cold fast_hot slow_cold:1.98:9602 slow_cold:1.98:9603
settings: tools layout-gds
	@mkdir -p runs build/settings
	@echo "make settings of commit $$(git rev-parse --short HEAD)" > runs/settings.txt
	@for case in $(SETTINGS_CASES); do \
	  saved=$$IFS; IFS=:; set -- $$case; IFS=$$saved; \
	  LEITHO_SEED=$${3:-} signoff sim benches/studies.toml sensor_settings --corner $$1 $${2:+--at vdd=$$2} \
	    --out build/settings/$$case > build/settings/$$case.txt 2>&1 & \
	done; wait
	@for case in $(SETTINGS_CASES); do \
	  echo "== case $$case" | tee -a runs/settings.txt; \
	  grep -E "^(sensor_settings|row) " build/settings/$$case.txt | tee -a runs/settings.txt; \
	done

# the model's trim steps about word zero over 256 and 8,192 clocks at 30 C, outside CI
# A case is CORNER:SEED, where SEED draws the kit's mismatch by that seed.
SYMMETRY_CASES ?= typical:9911 slow_cold:9912
trim-symmetry: tools layout-gds
	@mkdir -p runs build/trim_symmetry
	@echo "make trim-symmetry of commit $$(git rev-parse --short HEAD)" > runs/trim_symmetry.txt
	@for case in $(SYMMETRY_CASES); do \
	  corner=$${case%%:*}; seed=$${case#*:}; \
	  echo "== case $$case at 30 C" | tee -a runs/trim_symmetry.txt; \
	  LEITHO_SEED=$$seed signoff sim benches/studies.toml trim_symmetry --corner $$corner --at temp=30 \
	    --out build/trim_symmetry/$$corner > build/trim_symmetry/$$corner.txt 2>&1 || \
	    { cat build/trim_symmetry/$$corner.txt; echo "error: the case $$case failed" | tee -a runs/trim_symmetry.txt; exit 1; }; \
	  log=build/trim_symmetry/$$corner/spec/trim_symmetry/$${corner}_temp_30.0/command.log; \
	  grep -q "^sweep_ratio_most_long = " $$log || { echo "error: $$log has no sweep figures" | tee -a runs/trim_symmetry.txt; exit 1; }; \
	  tee -a runs/trim_symmetry.txt < $$log; \
	done

# the 256-clock sensor at typical with words 0, +16 and -16 (16 and 144) at three temperatures, outside CI
WORDS ?= 0 16 144
WORD_TEMPS ?= 30 30.05 30.1
trim-words: tools layout-gds
	@mkdir -p runs build/trim_words
	@echo "make trim-words of commit $$(git rev-parse --short HEAD)" > runs/trim_words.txt
	@for temp in $(WORD_TEMPS); do for word in $(WORDS); do \
	  LEITHO_WORD=$$word signoff sim benches/studies.toml sensor --corner typical --at temp=$$temp --samples 0 \
	    --out build/trim_words/$${word}_$$temp > build/trim_words/$${word}_$$temp.txt 2>&1 & \
	done; done; wait
	@for temp in $(WORD_TEMPS); do for word in $(WORDS); do \
	  echo "== word $$word at $$temp C" | tee -a runs/trim_words.txt; \
	  grep -E "^sensor " build/trim_words/$${word}_$$temp.txt | tee -a runs/trim_words.txt; \
	  grep -q "counts=" build/trim_words/$${word}_$$temp.txt || { echo "error: no reading for word $$word at $$temp C" | tee -a runs/trim_words.txt; exit 1; }; \
	done; done

# the sensor at the three corners with sc_network from its schematic and from its layout, outside CI
# The schematic's configuration is signoff/leitho.toml with the network's layout key taken out.
network: tools layout-gds
	@mkdir -p runs build/network
	sed 's#^layout = "build/layout/sc_network.gds"#schematic = "circuit/sc_network.spice"#' $(CONFIG) > build/network/schematic.toml
	@grep -q '^schematic = "circuit/sc_network.spice"' build/network/schematic.toml || { echo "error: no sc_network layout key in $(CONFIG)"; exit 1; }
	@echo "make network of commit $$(git rev-parse --short HEAD)" > runs/network.txt
	signoff sim build/network/schematic.toml sensor --corner $(CORNER_LIST) -j 3 --out build/network/schematic > build/network/schematic.txt 2>&1 & \
	signoff sim $(CONFIG) sensor --corner $(CORNER_LIST) -j 3 --out build/network/drawn > build/network/drawn.txt 2>&1 & \
	wait
	@for view in schematic drawn; do \
	  echo "== sc_network from its $$view" | tee -a runs/network.txt; \
	  grep -E "^(sensor|row) " build/network/$$view.txt | tee -a runs/network.txt; \
	done

# the typical block parameters that the controller's testbench runs the model with
model-case: tools layout-gds
	signoff sim $(CONFIG) model_trim --corner typical --samples 0 --out build/model_case
	@mkdir -p tests/cases
	@{ echo "// generated by make model-case on commit $$(git rev-parse --short HEAD)"; \
	  cat build/model_case/spec/model_trim/typical/blocks/model_params.svh; } > tests/cases/model_typical.svh
	@echo "wrote tests/cases/model_typical.svh"

# error before and after trim over corners and seeds, recorded for the datasheet
# signoff sim exits non-zero while a row of its bench is missed or unmeasured, so its status is
# ignored and the collector fails on any run folder or file that is missing.
model-curves: tools layout-gds
	@mkdir -p runs
	rm -rf build/model_curves
	signoff sim benches/studies.toml model_trim --corner $(CORNER_LIST) --samples $(SEEDS) -j $(JOBS) --out build/model_curves 2>&1 | tee build/model_curves.txt
	$(PYTHON) -m leitho.curves trim build/model_curves runs/model_trim.csv --commit $$(git rev-parse --short HEAD) --corners $(CORNER_LIST) --samples $(SEEDS)

# the reading's curvature correction, fitted on the typical corner's nominal model after its trim
# Both steps are checked by their own status, because a pipe through tee would hide a failure.
CURVATURE_RUN := build/curvature_sweep
CURVATURE_CSV := $(CURVATURE_RUN)/spec/model_curvature/typical/model_curvature.csv
curvature: tools layout-gds
	@mkdir -p runs
	rm -rf $(CURVATURE_RUN) $(CURVATURE_RUN).txt
	@echo "make curvature of commit $$(git rev-parse --short HEAD)" > runs/curvature.txt
	@status=0; signoff sim benches/studies.toml model_curvature --corner typical --samples 0 --out $(CURVATURE_RUN) \
	  > $(CURVATURE_RUN).txt 2>&1 || status=$$?; \
	  tee -a runs/curvature.txt < $(CURVATURE_RUN).txt; \
	  test $$status -eq 0 || { echo "error: signoff sim of model_curvature exited with $$status" | tee -a runs/curvature.txt; exit 1; }
	@status=0; $(PYTHON) -m leitho.fit curvature $(CURVATURE_CSV) > $(CURVATURE_RUN)/fit.txt 2>&1 || status=$$?; \
	  tee -a runs/curvature.txt < $(CURVATURE_RUN)/fit.txt; \
	  exit $$status

# the fast and precise windows against 8,192-clock readings on the typical model, every 0.05 C
fast-mode: tools
	@mkdir -p runs
	$(PYTHON) -m leitho.fast_mode tests/cases/model_typical.svh --step 0.05 --jobs $(JOBS) --build build/fast_mode \
	  --record runs/fast_mode.txt --commit $$(git rev-parse --short HEAD)

# first integrator's loop gain in both phase setups, recorded for the datasheet
loopgain: tools layout-gds
	@mkdir -p runs
	rm -rf build/loopgain
	signoff sim $(CONFIG) ota1_ac --corner $(CORNER_LIST) --out build/loopgain 2>&1 | tee build/loopgain.txt
	$(PYTHON) -m leitho.curves loopgain build/loopgain runs/ota1_loopgain.csv --commit $$(git rev-parse --short HEAD) --corners $(CORNER_LIST)

test: $(PYTHON)
	$(PYTHON) -m pytest tests

# The tables name no commit, so record it beside them for the datasheet.
signoff: tools layout-gds
	@status=0; signoff run $(CONFIG) || status=$$?; \
	if [ -d build/signoff/leitho ]; then git rev-parse --short HEAD > build/signoff/leitho/commit; fi; \
	exit $$status

pending:
	@echo "pending (signoff/pending):"
	@cat signoff/pending

# every stage in order, each timed
check: $(PYTHON)
	@for stage in tools netlists test layout kit-rules signoff pending; do \
	  start=$$(date +%s); \
	  $(MAKE) --no-print-directory $$stage || exit 1; \
	  echo "stage $$stage took $$(( $$(date +%s) - start )) s"; \
	done

# draw every drawn block
# The venv is an order-only prerequisite, so a fault's copy of the build is never reinstalled.
layout-gds: | $(PYTHON)
	@for block in $(DRAWN); do \
	  $(PYTHON) layout/$$block.py build/layout/$$block.gds || exit 1; \
	done

# check each drawn block whole, then repeat its DRC, LVS and wiring lines
# The core's configuration is signoff/core.toml, and every other block's is named after it.
layout: tools layout-gds
	@status=0; for block in $(DRAWN); do \
	  config=$$block; [ $$block = bipolar_core ] && config=core; \
	  signoff run signoff/$$config.toml -v > build/layout/$$config.txt 2>&1 || status=$$?; \
	  if [ -d build/signoff/$$config ]; then git rev-parse --short HEAD > build/signoff/$$config/commit; fi; \
	  cat build/layout/$$config.txt; \
	  echo "drawn $$block (build/layout/$$config.txt):"; \
	  grep -E "^(PASS|FAIL) +(drc|lvs|pex) |^ +(pass|fail) $$block" build/layout/$$config.txt; \
	done; \
	exit $$status

# judge the poly contact rules that the sign-off deck leaves out
kit-rules: layout-gds
	$(PYTHON) -m leitho.kit_rules $(DRAWN:%=build/layout/%.gds) --out build/kit_rules

# render the drawn blocks for the docs
layout-plot: layout-gds
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE, a Python with the klayout module, is not set"; exit 1; }
	$(PYTHON_EXE) layout/render.py $(LAYOUT) doc/plots/bipolar_core.png
	$(PYTHON_EXE) layout/render.py build/layout/sc_network.gds doc/plots/sc_network.png 1400 700
	$(PYTHON_EXE) layout/render.py build/layout/folded_cascode.gds doc/plots/folded_cascode.png 720 800
	$(PYTHON_EXE) layout/render.py build/layout/ptat_bias.gds doc/plots/ptat_bias.png 900 440
	$(PYTHON_EXE) layout/render.py build/layout/trim_ladder.gds doc/plots/trim_ladder.png 900 700
	$(PYTHON_EXE) layout/render.py build/layout/input_exchange.gds doc/plots/input_exchange.png 720 500
	$(PYTHON_EXE) layout/render.py build/layout/sr_latch.gds doc/plots/sr_latch.png 540 400
	$(PYTHON_EXE) layout/render.py build/layout/strongarm_latch.gds doc/plots/strongarm_latch.png 500 700

# the sensor logic through the stock OpenROAD flow, outside signoff
FLOW_RUN := build/flow
flow:
	SIGNOFF_DIR=$(FLOW_RUN) bash flow/run.sh

# render the routed sensor logic for the docs
flow-plot:
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE, a Python with the klayout module, is not set"; exit 1; }
	@test -f $(FLOW_RUN)/results/sky130hd/sensor_logic/base/6_final.gds || { echo "error: run make flow first"; exit 1; }
	$(PYTHON_EXE) layout/render.py $(FLOW_RUN)/results/sky130hd/sensor_logic/base/6_final.gds doc/plots/sensor_logic.png 640 640

# production trim on the model with the typical corner's block parameters
TEMP ?= 30
TARGET ?=
trim: tools layout-gds
	@test -n "$(TARGET)" || { echo "make trim: give TARGET=<code>, a whole number from 0 to 8192"; exit 2; }
	@$(PYTHON) -m leitho.trim --check "$(TEMP)" "$(TARGET)"
	signoff sim $(CONFIG) model_trim --corner typical --samples 0 --out build/trim > build/trim.txt 2>&1 || \
	  { grep -q "model_trim typical: word=" build/trim.txt || { cat build/trim.txt; exit 1; }; }
	@$(PYTHON) -m leitho.trim --model build/trim/spec/model_trim/typical/blocks/tb_model.vvp "$(TEMP)" "$(TARGET)"

# a trim at 30 C, then readings through the sensor logic on the model with the typical corner's block parameters
MODE ?= precise
read: tools layout-gds
	@$(PYTHON) -m leitho.read --check "$(TEMP)" "$(MODE)"
	signoff sim $(CONFIG) model_trim --corner typical --samples 0 --out build/read > build/read.txt 2>&1 || \
	  { grep -q "model_trim typical: word=" build/read.txt || { cat build/read.txt; exit 1; }; }
	@$(PYTHON) -m leitho.read --params build/read/spec/model_trim/typical/blocks/model_params.svh "$(TEMP)" "$(MODE)"

# datasheet from the recorded runs and the tables of the last signoff runs
TABLES ?= build/signoff
datasheet: $(PYTHON)
	$(PYTHON) -m leitho.datasheet --tables $(TABLES)

clean:
	rm -rf build
