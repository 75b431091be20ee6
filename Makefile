#-------------------------------------------------------------------------------
# Makefile   GURO tests, benches and sign-off
#-------------------------------------------------------------------------------
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := tuning phase1 phase2 oscillation trim control startup whole cycle \
            switches aux aux_charging stability
SIGNOFF  := signoff
RUN_TIME := about 25 minutes

.PHONY: check test signoff run tt ss_cold ff_hot coldstart

#---- CI -----------------------------------------------------------------------
check: test signoff

test:
	tclsh tests/run.tcl

signoff:
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

#---- main job -----------------------------------------------------------------
# The whole circuit at tt from VH less 2 mV over one Phase-2 to Phase-2 cycle,
# or over its window where Phase 2 holds. It ends with the phase timeline and
# the figures, or with the one-line reason that the run stopped.
RUN_LOG := build/signoff/guro.sim.cycle/spec/cycle/tt/command.log

run:
	@echo "make run: whole circuit at tt, $(RUN_TIME) of one core; figures follow"
	@mkdir -p build
	@if $(SIGNOFF) sim signoff/guro.toml cycle --corner tt --samples 0 > build/run.txt 2>&1; then \
	    cat $(RUN_LOG); \
	else \
	    echo "make run: stopped. $$(head -n 1 build/run.txt)"; exit 1; \
	fi

#---- one corner, every bench --------------------------------------------------
tt ss_cold ff_hot:
	@status=0; for bench in $(BENCHES); do \
	    $(SIGNOFF) sim signoff/guro.toml $$bench --corner $@ --samples 0 || status=1; \
	done; exit $$status

#---- outside CI ---------------------------------------------------------------
# The 3 us cold start of VAUX at every corner, and the charging currents at
# the corners that CI leaves out. Each figure goes into the design failures
# with its run.
coldstart:
	@status=0; for corner in tt ss_cold ff_hot; do \
	    $(SIGNOFF) sim signoff/guro.toml aux_coldstart --corner $$corner --samples 0 || status=1; \
	done; \
	for corner in ss_cold ff_hot; do \
	    $(SIGNOFF) sim signoff/guro.toml aux_charging --corner $$corner --samples 0 || status=1; \
	done; exit $$status
