# Phase bench at halved steps

PHASE_STEPS := build/signoff/phase_steps

.PHONY: phase-halved phase-step-2ps phase-step-1ps

# Compare the phase bench at tt with steps of 2 ps and 1 ps near the edges
phase-halved: phase-step-2ps phase-step-1ps
	$(PYTHON) -m ledtrim.phase $(PHASE_STEPS)/2ps $(PHASE_STEPS)/1ps

# Run one step size, both at once under make -j2
# signoff sim exits non-zero while any row of the bench is unmet, so its status is
# ignored here and the comparison fails on a run that printed no figures.
phase-step-2ps phase-step-1ps: phase-step-%: setup all
	-signoff sim signoff/ledtrim.toml phase --corner tt -D grid_step_ps=$(subst ps,,$*) --out $(PHASE_STEPS)/$*
