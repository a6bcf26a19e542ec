# Calibration at mismatch seeds

SEEDS_OUT ?= build/seeds
SEEDS_TABLE ?= runs/calibration_seeds.md
SEEDS_TITLE ?= Calibration at mismatch seeds
SEEDS_CORNERS ?= tt sf
SEEDS_SAMPLES ?= 30
SEEDS_PICK ?= --pick tt=6 --pick sf=2
SEEDS_JOBS ?= 2

.PHONY: calibration-seeds

# Run the top bench at the seeds with the lowest and highest best codes
calibration-seeds: setup all
	for corner in $(SEEDS_CORNERS); do \
	  signoff sim runs/seeds.toml top_sample --corner $$corner --samples $(SEEDS_SAMPLES) -j $(SEEDS_JOBS) --out $(SEEDS_OUT)/$$corner || exit 1; done
	PYTHONPATH=. $(PYTHON) runs/calibration_seeds.py run $(foreach corner,$(SEEDS_CORNERS),--samples $(SEEDS_OUT)/$(corner)/spec/top_sample) \
	  $(SEEDS_PICK) --out $(SEEDS_OUT)/runs --table $(SEEDS_TABLE) --title "$(SEEDS_TITLE)" -j $(SEEDS_JOBS)
