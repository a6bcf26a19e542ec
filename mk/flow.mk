# Calibration logic through the stock flow

.PHONY: flow

# Run synthesis to the final report and print its figures
flow:
	PYTHONPATH=. $(PYTHON) benches/flow.py
