# ---------------------------------------------------------------
# Makefile  build, refresh and sign off the slice library
# ---------------------------------------------------------------

PYTHON  ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,$(or $(PYTHON_EXE),python3))
SIGNOFF ?= signoff
CONFIG  := signoff/slices.toml

CELLS   := lt_detff_1 lt_detffr_1 lt_detffk_1 lt_detffkr_1 lt_clkdrv_4 lt_tap_1
# cells that tally.char.crosscheck simulates again
DETS    := $(filter lt_detff%,$(CELLS))
# Crosschecks that fail today, as cell/corner. Each one stays listed in
# signoff/pending with its reason, and one that passes stops the stage,
# so the list cannot go stale.
CROSSCHECK_MISSES := lt_detffkr_1/ss_1p08V_125C

GDS       := $(CELLS:%=build/gds/%.gds)
LEF       := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
CDL       := $(CELLS:%=build/cdl/%.cdl)
VERILOG   := $(CELLS:%=build/verilog/%.v)
TECH      := build/tech/sg13g2_lclayout.py
CORNERS   := tt_1p20V_25C ss_1p08V_125C
LIBS      := $(CORNERS:%=build/lib/lt_%.lib)
TYPICAL   := build/lib/lt_tt_1p20V_25C.lib

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

FLOW_HOME    ?= /opt/orfs/flow
DEMO_LIBERTY ?= lib/lt_tt_1p20V_25C.lib
DEMO_CORES   ?= 2
DEMO_WORK    := build/demo/work
DEMO_RESULTS := $(DEMO_WORK)/results/ihp-sg13g2/lt_demo/base
DEMO_SOURCES := $(wildcard flow/demo/*)
DEMO_CELLS   := lt_detff_1 lt_detffr_1 lt_detffk_1 lt_detffkr_1 lt_clkdrv_4 lt_tap_1
DEMO_VIEWS   := $(DEMO_CELLS:%=lef/%.lef) $(DEMO_CELLS:%=build/gds/%.gds)

.PHONY: all build views refresh extract demo unit test crosscheck signoff study clean

# ---------------------------------------------------------------
# views
# ---------------------------------------------------------------

all: build refresh

build: views $(LIBS) $(VERILOG)

# drawn views and extraction, without characterisation
views: $(TECH) $(CDL) $(GDS) $(LEF) $(EXTRACTED)

$(TECH): frame.toml tally/tech.py tally/frame.py
	$(PYTHON) -m tally.tech --output $@

build/cdl/%.cdl: cells/%.spice tally/cdl.py
	$(PYTHON) -m tally.cdl $* $@

build/gds/%.gds: frame.toml cells/%.spice $(wildcard tally/draw/*.py) tally/frame.py
	$(PYTHON) -m tally.draw $* $@

build/lef/%.lef: build/gds/%.gds tally/lef.py frame.toml
	$(PYTHON) -m tally.lef $* $< $@

build/extracted/%.spice: build/gds/%.gds cells/%.spice
	$(SIGNOFF) extract $(CONFIG) $*

extract: $(EXTRACTED)

build/lib/lt_%.lib: $(EXTRACTED) char.toml frame.toml $(filter-out tally/char/crosscheck.py,$(wildcard tally/char/*.py)) tally/spice.py
	$(PYTHON) -m tally.char $* $@ --cells $(CELLS)

build/verilog/%.v: $(TYPICAL) tally/verilog.py
	$(PYTHON) -m tally.verilog $(TYPICAL) build/verilog --cell $*

# committed copies of generated views
refresh: build
	cp $(TECH) tech/sg13g2_lclayout.py
	cp $(LEF) lef/
	cp $(CDL) cdl/
	mkdir -p lib verilog
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/

# ---------------------------------------------------------------
# routed demo block
# ---------------------------------------------------------------

demo: build/demo/6_final.odb build/demo/6_final.gds

# ORFS runs from here with its work folder under build/demo, so
# nothing is written into FLOW_HOME.
build/demo/6_final.odb build/demo/6_final.gds &: $(DEMO_SOURCES) $(DEMO_VIEWS) $(DEMO_LIBERTY)
	rm -rf $(DEMO_WORK) build/demo/6_final.*
	mkdir -p $(DEMO_WORK)
	$(MAKE) --no-print-directory --file=$(FLOW_HOME)/Makefile \
	    FLOW_HOME=$(FLOW_HOME) \
	    DESIGN_CONFIG=$(abspath flow/demo/config.mk) \
	    WORK_HOME=$(abspath $(DEMO_WORK)) \
	    NUM_CORES=$(DEMO_CORES) \
	    LT_LIBERTY=$(abspath $(DEMO_LIBERTY)) \
	    finish > build/demo/flow.log 2>&1 \
	    || { tail -n 40 build/demo/flow.log; exit 1; }
	cp $(DEMO_RESULTS)/6_final.odb $(DEMO_RESULTS)/6_final.gds build/demo/

# ---------------------------------------------------------------
# checks
# ---------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

# second simulation of the figures that signoff does not simulate again
crosscheck: $(LIBS) $(EXTRACTED)
	@status=0; \
	for cell in $(DETS); do \
	    for corner in $(CORNERS); do \
	        miss=no; \
	        for listed in $(CROSSCHECK_MISSES); do [ "$$listed" = "$$cell/$$corner" ] && miss=yes; done; \
	        if $(PYTHON) -m tally.char.crosscheck build/lib/lt_$$corner.lib $$corner build/extracted/$$cell.spice \
	            --cell $$cell $(if $(JOBS),--jobs $(JOBS)); then \
	            if [ $$miss = yes ]; then echo "crosscheck $$cell $$corner: listed as a miss but passes"; status=1; fi; \
	        elif [ $$miss = yes ]; then \
	            echo "crosscheck $$cell $$corner: listed miss (signoff/pending)"; \
	        else \
	            status=1; \
	        fi; \
	    done; \
	done; \
	exit $$status

signoff: build demo
	$(SIGNOFF) run $(CONFIG)

# each stage prints its time
test:
	@for stage in unit build crosscheck demo signoff; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$stage || exit 1; \
	    echo "=== stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done

# ---------------------------------------------------------------
# studies, outside CI
# ---------------------------------------------------------------

study:
	@start=$$(date +%s); \
	$(PYTHON) -m tally.study.table1 || exit 1; \
	echo "=== study table1: $$(( $$(date +%s) - start )) s"

clean:
	rm -rf build
