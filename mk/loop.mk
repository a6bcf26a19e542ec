# Fractional-N loop model

LOOP_SOURCES := model/ledtrim_loop.sv model/ledtrim_pump.sv

.PHONY: loop-model loop-test

# Compile the loop with the pump model
loop-model: build/loop/ledtrim_loop.vvp

build/loop/ledtrim_loop.vvp: $(LOOP_SOURCES)
	@mkdir -p build/loop
	iverilog -g2012 -o $@ $(LOOP_SOURCES)

# Run the spectrum and loop tests
loop-test: loop-model
	$(PYTHON) -m pytest -q tests/test_spectrum.py tests/test_loop.py
