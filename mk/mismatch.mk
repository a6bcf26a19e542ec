# Best codes of the 30-seed mismatch run at slow and fast

MISMATCH_OUT ?= build/mismatch
MISMATCH_TABLE ?= runs/mismatch_codes.md

.PHONY: mismatch-codes

# Run pump_dc on the fixed-seed samples at slow and fast and list each seed's best code
mismatch-codes: setup all
	signoff sim signoff/ledtrim.toml pump_dc --corner slow,fast --samples 30 -j 4 --out $(MISMATCH_OUT)
	PYTHONPATH=. $(PYTHON) runs/mismatch_codes.py $(MISMATCH_OUT)/spec/pump_dc --out $(MISMATCH_TABLE) \
	  --title "Best codes of the 30-seed mismatch run at slow and fast"
