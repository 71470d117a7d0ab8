# ---------------------------------------------------------------
# Makefile  build, refresh and sign off the slice library
# ---------------------------------------------------------------

# make PYTHON=... runs that interpreter and makes no .venv
ifeq ($(origin PYTHON),command line)
VENV    :=
else
PYTHON  := .venv/bin/python
VENV    := .venv/requirements.txt
endif
SIGNOFF ?= signoff
CONFIG  := signoff/slices.toml

CELLS   := lt_detff_1 lt_detffr_1 lt_detffk_1 lt_detffkr_1 lt_clkdrv_4 lt_tap_1
# cells that tally.char.crosscheck simulates again: all but the tap
CHECKED := $(filter-out lt_tap_1,$(CELLS))
# Crosschecks that fail today, as cell/corner. Each one stays listed in
# signoff/pending with its reason, and one that passes stops the stage,
# so the list cannot go stale.
CROSSCHECK_MISSES :=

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

PREFLIGHT         := build/preflight.ok
PREFLIGHT_SOURCES := $(shell find tally -name '*.py') $(wildcard tests/*.py)

.PHONY: all build views refresh extract demo unit test crosscheck signoff study clean
.PHONY: venv preflight FORCE

# ---------------------------------------------------------------
# views
# ---------------------------------------------------------------

all: build refresh

build: views $(LIBS) $(VERILOG)

# drawn views and extraction, without characterisation
views: $(TECH) $(CDL) $(GDS) $(LEF) $(EXTRACTED)

$(TECH): frame.toml tally/tech.py tally/frame.py | $(PREFLIGHT)
	$(PYTHON) -m tally.tech --output $@

build/cdl/%.cdl: cells/%.spice tally/cdl.py | $(PREFLIGHT)
	$(PYTHON) -m tally.cdl $* $@

build/gds/%.gds: frame.toml cells/%.spice $(wildcard tally/draw/*.py) tally/frame.py | $(PREFLIGHT)
	$(PYTHON) -m tally.draw $* $@

build/lef/%.lef: build/gds/%.gds tally/lef.py frame.toml | $(PREFLIGHT)
	$(PYTHON) -m tally.lef $* $< $@

build/extracted/%.spice: build/gds/%.gds cells/%.spice | $(PREFLIGHT)
	$(SIGNOFF) extract $(CONFIG) $*

extract: $(EXTRACTED)

build/lib/lt_%.lib: $(EXTRACTED) char.toml frame.toml $(filter-out tally/char/crosscheck.py,$(wildcard tally/char/*.py)) tally/spice.py | $(PREFLIGHT)
	$(PYTHON) -m tally.char $* $@ --cells $(CELLS)

build/verilog/%.v: $(TYPICAL) tally/verilog.py | $(PREFLIGHT)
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
build/demo/6_final.odb build/demo/6_final.gds &: $(DEMO_SOURCES) $(DEMO_VIEWS) $(DEMO_LIBERTY) | $(PREFLIGHT)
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
# set-up
# ---------------------------------------------------------------

venv: .venv/requirements.txt

# the copy of requirements.txt marks a finished install
.venv/requirements.txt: requirements.txt
	test -x .venv/bin/python || python3 -m venv .venv
	.venv/bin/python -m pip install --quiet --no-cache-dir -r requirements.txt
	cp requirements.txt $@

preflight: $(PREFLIGHT)

# The settings file is rewritten only when PYTHON, FLOW_HOME or PATH
# change, so that the preflight runs again only then.
build/preflight.settings: FORCE
	@mkdir -p $(@D)
	@printf '%s\n' 'PYTHON=$(PYTHON)' 'FLOW_HOME=$(FLOW_HOME)' 'PATH=$(PATH)' > $@.$$$$; \
	if cmp -s $@.$$$$ $@; then rm $@.$$$$; else mv $@.$$$$ $@; fi

$(PREFLIGHT): build/preflight.settings requirements.txt $(PREFLIGHT_SOURCES) $(VENV)
	$(PYTHON) -m tally.preflight --flow-home $(FLOW_HOME)
	touch $@

# ---------------------------------------------------------------
# checks
# ---------------------------------------------------------------

# Two pytest processes, one of them for the characteriser's tests alone, so
# that both cores of a CI machine run ngspice.
UNIT_FIRST := tests/test_char.py
UNIT_REST  := $(filter-out $(UNIT_FIRST),$(wildcard tests/test_*.py))

unit: | $(PREFLIGHT)
	@mkdir -p build
	@$(PYTHON) -m pytest -q $(UNIT_FIRST) > build/unit_first.log 2>&1 & first=$$!; \
	$(PYTHON) -m pytest -q $(UNIT_REST); rest=$$?; \
	wait $$first; status=$$?; \
	cat build/unit_first.log; \
	[ $$status -eq 0 ] && [ $$rest -eq 0 ]

# second simulation of the figures that signoff does not simulate again
crosscheck: $(LIBS) $(EXTRACTED) | $(PREFLIGHT)
	@status=0; totals=; \
	for cell in $(CHECKED); do \
	    for corner in $(CORNERS); do \
	        miss=no; \
	        for listed in $(CROSSCHECK_MISSES); do [ "$$listed" = "$$cell/$$corner" ] && miss=yes; done; \
	        log=build/crosscheck/$$corner/$$cell.log; mkdir -p build/crosscheck/$$corner; \
	        if $(PYTHON) -m tally.char.crosscheck build/lib/lt_$$corner.lib $$corner build/extracted/$$cell.spice \
	            --cell $$cell $(if $(JOBS),--jobs $(JOBS)) > $$log 2>&1; then \
	            cat $$log; \
	            if [ $$miss = yes ]; then echo "crosscheck $$cell $$corner: listed as a miss but passes"; status=1; fi; \
	        elif [ $$miss = yes ]; then \
	            cat $$log; echo "crosscheck $$cell $$corner: listed miss (signoff/pending)"; \
	        else \
	            cat $$log; status=1; \
	        fi; \
	        totals="$$totals $$(sed -n 's/^crosscheck [^:]*: \([0-9]*\) ngspice runs, \([0-9.]*\) CPU-s,.*/\1 \2/p' $$log)"; \
	    done; \
	done; \
	echo "$$totals" | awk '{ for (i = 1; i < NF; i += 2) { runs += $$i; cpu += $$(i + 1) } } \
	    END { printf "crosscheck of $(words $(CHECKED)) cells at $(words $(CORNERS)) corners: %d ngspice runs, %.1f CPU-s\n", runs, cpu }'; \
	exit $$status

signoff: build demo | $(PREFLIGHT)
	$(SIGNOFF) run $(CONFIG) -D python=$(PYTHON)

# each stage prints its time
test: | $(PREFLIGHT)
	@for stage in unit build crosscheck demo signoff; do \
	    start=$$(date +%s); \
	    $(MAKE) --no-print-directory $$stage || exit 1; \
	    echo "=== stage $$stage: $$(( $$(date +%s) - start )) s"; \
	done

# ---------------------------------------------------------------
# studies, outside CI
# ---------------------------------------------------------------

study: | $(PREFLIGHT)
	@start=$$(date +%s); \
	$(PYTHON) -m tally.study.table1 || exit 1; \
	echo "=== study table1: $$(( $$(date +%s) - start )) s"

clean:
	rm -rf build
