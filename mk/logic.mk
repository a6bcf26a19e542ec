# Calibration logic bench

LOGIC_BUILD := build/logic

.PHONY: logic

# Run the logic bench against the pump model and the reset test
logic:
	@mkdir -p $(LOGIC_BUILD)
	SIGNOFF_DIR=$(LOGIC_BUILD) PYTHONPATH=. $(PYTHON) benches/logic.py
