# Phase bench at halved steps

PHASE_STEPS := build/signoff/phase_steps

.PHONY: phase-halved phase-step-4ps phase-step-2ps

# Compare the phase bench at tt with steps of 4 ps and 2 ps near the edges
phase-halved: phase-step-4ps phase-step-2ps
	$(PYTHON) -m ledtrim.phase $(PHASE_STEPS)/4ps $(PHASE_STEPS)/2ps

# Run one step size, both at once under make -j2
# signoff sim exits non-zero while any row of the bench is unmet, so its status is
# ignored here and the comparison fails on a run that printed no figures.
phase-step-4ps phase-step-2ps: phase-step-%: setup all
	-signoff sim signoff/ledtrim.toml phase --corner tt -D grid_step_ps=$(subst ps,,$*) --out $(PHASE_STEPS)/$*
