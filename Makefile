PYTHON ?= python3
AMP ?= 2u
CORNER ?= tt
JOBS ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables size rebuild sequencer wake gds core-gds core-png test pytest signoff cpu clean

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

# WHOLE RECEIVER
wake:
	@case "$(AMP)" in 2u|0u5) ;; *) echo "make wake: AMP=$(AMP) is not accepted; use AMP=2u or AMP=0u5" >&2; exit 2;; esac
	@case "$(CORNER)" in tt|slow|fast) ;; *) echo "make wake: CORNER=$(CORNER) is not accepted; use CORNER=tt, slow or fast" >&2; exit 2;; esac
	$(MAKE) --no-print-directory sequencer
	$(PYTHON) benches/wake.py --amp $(AMP) --corner $(CORNER)

# DRAWN CORE
GDS := build/gds/tia_core_open.gds
KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech

gds:
	$(PYTHON) layout/draw_core.py --sizes netlist/sizes.spice --out $(GDS)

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

signoff: rebuild sequencer gds
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@status=0; for config in $(CONFIGS); do signoff run -j $(JOBS) $$config || status=1; done; exit $$status

# CPU TIME OF EACH BENCH AT TYPICAL
BENCHES ?= wake powerdown cm_settle cm_loop ota_gain tia_loop noise startup threshold detector rectifier_cm mean_step
cpu: rebuild sequencer
	@for bench in $(BENCHES); do \
	    /usr/bin/time -f "$$bench %U %S" -o build/cpu_$$bench.txt signoff sim signoff/receiver.toml $$bench --corner tt >/dev/null || exit 1; \
	    awk '{printf "%-14s %8.1f s\n", $$1, $$2 + $$3}' build/cpu_$$bench.txt; \
	done
	@/usr/bin/time -f "cm_mismatch %U %S" -o build/cpu_cm_mismatch.txt signoff sim signoff/receiver.toml cm_mismatch --corner tt --samples 2 -j 1 >/dev/null
	@awk '{printf "%-14s %8.1f s a sample\n", $$1, ($$2 + $$3) / 2}' build/cpu_cm_mismatch.txt

clean:
	rm -rf build
