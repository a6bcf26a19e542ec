# Calibration logic

IVERILOG ?= iverilog
VVP ?= vvp
RTL_BUILD := build/rtl
CAL_RTL := rtl/ledtrim_cal.sv
CAL_COSIM := $(RTL_BUILD)/ledtrim_cal_cosim.vvp
CAL_TESTBENCH := $(RTL_BUILD)/ledtrim_cal_tb.vvp

.PHONY: rtl rtl-test

rtl: $(CAL_COSIM)

# Compile the wrapper that d_cosim loads through ivlng
$(CAL_COSIM): rtl/ledtrim_cal_cosim.sv $(CAL_RTL)
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s ledtrim_cal_cosim -o $@ $^

$(CAL_TESTBENCH): $(CAL_RTL) tests/rtl/ledtrim_cal_tb.sv
	@mkdir -p $(RTL_BUILD)
	$(IVERILOG) -g2012 -s ledtrim_cal_tb -o $@ $^

# Run the self-checking testbench
rtl-test: $(CAL_TESTBENCH)
	$(VVP) -n $<
