# GNSS low-IF channel filter: build, tests and sign-off

LEAF_CELLS := cccii cmfb cascode_bias replica vcm_ref trim_res bias_amp startup
SIGNOFF_CONFIGS := $(wildcard signoff/*.toml)
LEAF_NETLISTS := $(LEAF_CELLS:%=build/cells/%.spice)

.PHONY: all cells schematics logic test typical bench signoff crossings-cm clean

all: cells logic layout

include rtl/Makefile.inc
include layout/Makefile.inc

# Some leaf schematics are still typed out from a device table, cells/NAME.py; the drawn ones have none.
TABLE_CELLS := $(basename $(notdir $(wildcard cells/*.py)))
schematics: $(TABLE_CELLS:%=build/sch/%.sch)

build/sch/%.sch: cells/%.py scripts/xschem_sheet.py
	@mkdir -p build/sch
	python3 $< build/sch

cells: schematics $(LEAF_NETLISTS)

build/cells/%.spice: cells/%.sch cells/%.sym scripts/netlist_cell.sh
	bash scripts/netlist_cell.sh $*

test: logic
	python3 -m pytest -q tests
	$(MAKE) --no-print-directory logic-test

typical: all
	signoff sim signoff/channel_filter.toml function --corner tt

# one bench at one corner, for example: make bench BENCH=trim CORNER=slow_cold
BENCH ?= ac
CORNER ?= tt
bench: all
	signoff sim signoff/channel_filter.toml $(BENCH) --corner $(CORNER) --samples 0

signoff: all
	@for config in $(SIGNOFF_CONFIGS); do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1;; esac; done

# Source common mode at 0.4 and 0.8 V at slow_cold, outside CI; make -j2 crossings-cm runs two benches at a time.
# A run that fails leaves its exit code in the status file, so the summary still names it and make fails after.
CROSSING_RUNS := $(foreach bench,compression ac,$(foreach level,0.4 0.8,build/crossings/$(bench)-cm$(level)))

crossings-cm: $(CROSSING_RUNS:%=%.status)
	python3 scripts/crossings_summary.py $(CROSSING_RUNS) --output doc/crossings_cm.txt

build/crossings/%.status: all
	@mkdir -p build/crossings
	signoff sim signoff/channel_filter.toml $(word 1,$(subst -cm, ,$*)) --corner slow_cold --samples 0 \
		--at source_cm=$(word 2,$(subst -cm, ,$*)) -j 1 --out build/crossings/$* > build/crossings/$*.log 2>&1; \
		echo $$? > $@

clean:
	rm -rf build
