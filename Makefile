PYTHON ?= python3
AMP ?= 2u
CORNER ?= tt
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables size rebuild sequencer flow flow-png wake model datasheet gds extract core-gds core-png test pytest signoff cpu op steady mismatch mismatch-detector mismatch-detector-fast mismatch-budget mismatch-core mismatch-plots crossings clean

all: rebuild sequencer

# DESIGN TABLES AND SIZES
tables:
	$(PYTHON) scripts/tables.py --out build/tables --work build/tables/runs
	cp build/tables/*.csv tables/

size:
	$(PYTHON) scripts/size.py --tables tables --out build/sizes.spice
	cp build/sizes.spice netlist/sizes.spice

# Fresh copies under build/ only, which signoff compares with the committed ones.
rebuild:
	$(PYTHON) scripts/tables.py --out build/tables --work build/tables/runs
	$(PYTHON) scripts/size.py --tables build/tables --out build/sizes.spice

# SEQUENCER FOR D_COSIM
sequencer: build/sequencer

build/sequencer: rtl/sequencer.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# SEQUENCER THROUGH THE STOCK FLOW
# The run and its reports stay under build/flow. flow-png redraws the committed picture from that run's GDS.
FLOW_GDS := build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds

flow:
	@mkdir -p build
	@$(TIMED) -o build/flow_cpu.txt $(PYTHON) benches/flow.py; status=$$?; \
	awk 'NF == 3 && $$1 ~ /^[0-9.]+$$/ {printf "flow %8.0f s CPU, %6.0f s wall\n", $$1 + $$2, $$3}' build/flow_cpu.txt; exit $$status

flow-png:
	$(PYTHON) flow/plot_layout.py --gds $(FLOW_GDS) --out doc/sequencer_layout.png

# WHOLE RECEIVER
wake:
	@case "$(AMP)" in 2u|0u5) ;; *) echo "make wake: AMP=$(AMP) is not accepted; use AMP=2u or AMP=0u5" >&2; exit 2;; esac
	@case "$(CORNER)" in tt|slow|fast) ;; *) echo "make wake: CORNER=$(CORNER) is not accepted; use CORNER=tt, slow or fast" >&2; exit 2;; esac
	$(MAKE) --no-print-directory sequencer extract
	$(PYTHON) benches/wake.py --amp $(AMP) --corner $(CORNER)

# MODEL OF ERRORS AND NOISE
# One run a corner without mismatch samples; the CPU line counts signoff's own start-up too.
model: extract
	@for corner in tt slow fast; do \
	    /usr/bin/time -f "model $$corner: %U s user, %S s system" signoff sim signoff/receiver.toml model --corner $$corner --samples 0 -j 1 --out build/model/$$corner || exit 1; \
	    grep -h ' = \|^noise method' build/model/$$corner/spec/model/$$corner/command.log | sed "s/^/  $$corner  /"; \
	done

# DRAWN CORE
GDS := build/gds/tia_core_open.gds
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech

gds:
	$(PYTHON) layout/draw_core.py --sizes netlist/sizes.spice --out $(GDS)

# The receiver's benches simulate this netlist: signoff's own extraction of the core with the parallel
# fingers of each device merged, which takes whole-receiver transients from 5.5 to under 3 CPU-minutes.
REDUCED := build/extracted/tia_core_open_reduced.spice

extract: gds
	signoff extract signoff/core.toml tia_core_open --to build/extracted --out build/extract_run
	$(PYTHON) scripts/reduce_extracted.py build/extracted/tia_core_open.spice $(REDUCED)

# For the designer, not CI: the kit's DRC deck (main and maximal rules, one thread), its LVS deck and a
# Magic extraction of capacitance only, reports under build/core/. Density is left out because the core
# is a block, not a finished tile. The LVS deck runs in extraction mode because KLayout's SPICE reader
# does not apply the global .param values of netlist/sizes.spice inside subcircuits.
core-gds: gds
	rm -rf build/core
	mkdir -p build/core/pex
	$(PYTHON) $(KIT_KLAYOUT)/drc/run_drc.py --path=$(GDS) --topcell=tia_core_open --mp=1 --no_density --run_dir=build/core/drc
	$(PYTHON) $(KIT_KLAYOUT)/lvs/run_lvs.py --layout=$(GDS) --topcell=tia_core_open --net_only --run_dir=build/core/lvs
	cd build/core/pex && magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
	    ../../../layout/extract_core.tcl > magic.log

core-png: gds
	$(PYTHON) layout/plot_core.py --gds $(GDS) --out doc/core_layout.png

# TESTS AND SIGN-OFF
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# signoff's table calls the receiver's core rows schematic although their runs simulate the extracted
# core (pending row tool-extraction-label), so the recipe checks each core bench's netlist itself.
CORE_BENCHES := cm_settle cm_powerup cm_loop cm_mismatch ota_gain tia_loop noise wake powerdown model agreement detector_mismatch

signoff: rebuild sequencer extract
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status
	@for bench in $(CORE_BENCHES); do for netlist in build/signoff/receiver/spec/$$bench/*/cells.spice; do \
	    grep -q '^\* tia_core_open, extracted by the project' $$netlist || \
	        { echo "make signoff: $$netlist does not hold the extracted core"; exit 1; }; \
	done; done; echo "make signoff: every run of $(CORE_BENCHES) simulated the extracted core"

# CPU TIME OF EACH BENCH AT TYPICAL
BENCHES ?= wake powerdown cm_settle cm_powerup cm_loop ota_gain tia_loop noise startup threshold detector rectifier_cm mean_step
cpu: rebuild sequencer
	@for bench in $(BENCHES); do \
	    /usr/bin/time -f "$$bench %U %S" -o build/cpu_$$bench.txt signoff sim signoff/receiver.toml $$bench --corner tt >/dev/null || exit 1; \
	    awk '{printf "%-14s %8.1f s\n", $$1, $$2 + $$3}' build/cpu_$$bench.txt; \
	done
	@/usr/bin/time -f "cm_mismatch %U %S" -o build/cpu_cm_mismatch.txt signoff sim signoff/receiver.toml cm_mismatch --corner tt --samples 2 -j 1 >/dev/null
	@awk '{printf "%-14s %8.1f s a sample\n", $$1, ($$2 + $$3) / 2}' build/cpu_cm_mismatch.txt

# SC PATH STEADY STATE ON THE EXTRACTED CORE, OUTSIDE CI
# The cm_steady rows judge the schematic core. This runs the same bench on the extraction, with the
# rows' samples, from a configuration of its own under build/.
STEADY_RUN = signoff sim build/steady/steady.toml cm_steady_extracted -j $(JOBS)

steady: extract
	@mkdir -p build/steady
	@printf '%s\n' '# Generated by make steady: the receiver configuration with cm_steady on the extracted core' \
	    'include = "signoff/receiver.toml"' '' \
	    '[[bench]]' 'name = "cm_steady_extracted"' 'command = "python3 benches/cm_steady.py --core extracted"' \
	    'cell = ["bias", "tia_core_open"]' > build/steady/steady.toml
	$(STEADY_RUN) --corner fast --samples 30 --out build/steady/fast
	$(STEADY_RUN) --corner tt,slow --samples 8 --out build/steady/tt_slow

# MISMATCH, OUTSIDE CI
# signoff draws samples 1 to N of its default seed, so every run repeats exactly.
DETECTOR_SAMPLES ?= 100
CORE_SAMPLES ?= 200
BUDGET_SAMPLES ?= 15
DETECTOR_RUN = signoff sim signoff/receiver.toml detector_mismatch --corner slow --samples $(DETECTOR_SAMPLES) -j $(JOBS) --out build/mismatch/detector
DETECTOR_FAST_RUN = signoff sim signoff/receiver.toml detector_mismatch --corner fast --samples $(DETECTOR_SAMPLES) -j $(JOBS) --out build/mismatch/detector_fast
CORE_RUN = signoff sim signoff/receiver.toml cm_mismatch --corner tt --samples $(CORE_SAMPLES) -j $(JOBS) --out build/mismatch/core
TIMED = /usr/bin/time -f "%U %S %e"

# Every step runs even when an earlier one fails, and the target then fails.
mismatch:
	@status=0; for step in mismatch-detector mismatch-detector-fast mismatch-budget mismatch-core mismatch-plots; do \
	    $(MAKE) --no-print-directory $$step || status=1; \
	done; exit $$status

mismatch-detector:
	@mkdir -p build/mismatch
	$(TIMED) -o build/mismatch/cpu_detector.txt $(DETECTOR_RUN) > build/mismatch/detector.txt; status=$$?; cat build/mismatch/detector.txt; exit $$status

mismatch-detector-fast:
	@mkdir -p build/mismatch
	$(TIMED) -o build/mismatch/cpu_detector_fast.txt $(DETECTOR_FAST_RUN) > build/mismatch/detector_fast.txt; status=$$?; cat build/mismatch/detector_fast.txt; exit $$status

mismatch-budget:
	@mkdir -p build/mismatch
	$(TIMED) -o build/mismatch/cpu_budget.txt $(PYTHON) scripts/mismatch_budget.py --samples $(BUDGET_SAMPLES) --corner slow --jobs $(JOBS) \
	    --whole build/mismatch/detector --whole-command "$(DETECTOR_RUN)" --out build/mismatch/budget

mismatch-core:
	@mkdir -p build/mismatch
	$(TIMED) -o build/mismatch/cpu_core.txt $(CORE_RUN) > build/mismatch/core.txt; status=$$?; cat build/mismatch/core.txt; exit $$status

mismatch-plots:
	$(PYTHON) scripts/mismatch_plot.py --run build/mismatch/detector --bench detector_mismatch --figure threshold_ua_pp \
	    --label "detection threshold (uA p-p)" --title "detector_mismatch at slow" --out build/mismatch/mismatch_threshold.png
	$(PYTHON) scripts/mismatch_plot.py --run build/mismatch/core --bench cm_mismatch --figure cm_error_mv \
	    --label "output common-mode error (mV)" --title "cm_mismatch at tt" --out build/mismatch/mismatch_cm_error.png
	cp build/mismatch/mismatch_threshold.png build/mismatch/mismatch_cm_error.png doc/
	@for step in detector detector_fast budget core; do \
	    test -f build/mismatch/cpu_$$step.txt && awk -v step=$$step 'NF == 3 && $$1 ~ /^[0-9.]+$$/ {printf "mismatch %-9s %8.0f s CPU, %6.0f s wall\n", step, $$1 + $$2, $$3}' build/mismatch/cpu_$$step.txt; \
	done; true

# DATASHEET, OUTSIDE CI
# Reads the receiver's last make signoff under build/signoff and adds schematic runs of the core benches.
DATASHEET_SCHEMATIC = signoff sim signoff/receiver.toml cm_settle cm_loop ota_gain tia_loop noise --corner tt,slow,fast --schematic --samples 0 -j $(JOBS) --out build/datasheet/schematic
DATASHEET_MISMATCH = signoff sim signoff/receiver.toml cm_mismatch --corner tt --samples 30 --schematic -j $(JOBS) --out build/datasheet/schematic_mismatch

datasheet:
	@test -f build/signoff/receiver/spec/values.csv || { echo "make datasheet: run make signoff first"; exit 1; }
	$(DATASHEET_SCHEMATIC) > build/datasheet_schematic.txt || { cat build/datasheet_schematic.txt; exit 1; }
	$(DATASHEET_MISMATCH) > build/datasheet_mismatch.txt || { cat build/datasheet_mismatch.txt; exit 1; }
	$(PYTHON) scripts/datasheet.py --run build/signoff/receiver --schematic build/datasheet/schematic build/datasheet/schematic_mismatch --out doc

# CROSSED CONDITIONS, OUTSIDE CI
crossings: sequencer
	@mkdir -p build/crossings
	$(TIMED) -o build/crossings/cpu.txt $(PYTHON) scripts/crossings.py --jobs $(JOBS) --out build/crossings; status=$$?; \
	awk 'NF == 3 && $$1 ~ /^[0-9.]+$$/ {printf "crossings %8.0f s CPU, %6.0f s wall\n", $$1 + $$2, $$3}' build/crossings/cpu.txt; exit $$status

clean:
	rm -rf build

# OPERATING POINTS (outside CI)
# Device figures need the schematic, so these benches live in a configuration of their own under build/.
op:
	@mkdir -p build/op
	@printf '%s\n' '# Generated by make op: the receiver configuration with the operating-point benches' \
	    'include = "signoff/receiver.toml"' '' \
	    '[[bench]]' 'name = "op_core"' 'deck = "benches/op/core.spice"' '' \
	    '[[bench]]' 'name = "op_bias"' 'deck = "benches/op/bias.spice"' '' \
	    '[[bench]]' 'name = "op_rectifier"' 'deck = "benches/op/rectifier.spice"' > build/op/op.toml
	signoff sim build/op/op.toml op_core op_bias op_rectifier --corner tt,slow,fast --schematic -j $(JOBS) --out build/op/run
