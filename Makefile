#-------------------------------------------------------------------------------
# Makefile   GURO tests, benches and sign-off
#-------------------------------------------------------------------------------
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := tuning phase1 phase2 oscillation trim control startup whole cycle \
           switches aux
SIGNOFF := signoff

.PHONY: check test signoff run tt ss_cold ff_hot

#---- CI -----------------------------------------------------------------------
check: test signoff

test:
	tclsh tests/run.tcl

signoff:
	@status=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

#---- main job -----------------------------------------------------------------
# the whole circuit at tt over one Phase-2 to Phase-2 cycle
run:
	$(SIGNOFF) sim signoff/guro.toml cycle --corner tt

#---- one corner, every bench --------------------------------------------------
tt ss_cold ff_hot:
	@status=0; for bench in $(BENCHES); do \
	    $(SIGNOFF) sim signoff/guro.toml $$bench --corner $@ --samples 0 || status=1; \
	done; exit $$status
