# calibration logic builds
#
# Include from the project's root Makefile. Every path is relative to the root.

RTL_BUILD ?= build/rtl
IVERILOG  ?= iverilog
VVP       ?= vvp

RTL_SOURCES := rtl/eggwake_cal.sv
BENCH_SOURCES := tb/logic_bench.sv tb/channel_model.sv
COSIM_SOURCES := rtl/eggwake_cal_cosim.sv

.PHONY: logic-bench logic-reset cosim cosim-check

$(RTL_BUILD):
	mkdir -p $@

$(RTL_BUILD)/logic_bench.vvp: $(BENCH_SOURCES) $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s logic_bench -o $@ $(BENCH_SOURCES) $(RTL_SOURCES)

$(RTL_BUILD)/logic_reset.vvp: tb/logic_reset.sv $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s logic_reset -o $@ tb/logic_reset.sv $(RTL_SOURCES)

# Compile the vvp that ngspice's d_cosim loads
$(RTL_BUILD)/eggwake_cal_cosim.vvp: $(COSIM_SOURCES) $(RTL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s eggwake_cal_cosim -o $@ $(COSIM_SOURCES) $(RTL_SOURCES)

# Run the benches, with their CPU time
logic-bench: $(RTL_BUILD)/logic_bench.vvp
	/usr/bin/time -f "cpu_s = %U" $(VVP) -n $< 2>&1

logic-reset: $(RTL_BUILD)/logic_reset.vvp
	/usr/bin/time -f "cpu_s = %U" $(VVP) -n $< 2>&1

cosim: $(RTL_BUILD)/eggwake_cal_cosim.vvp

# Run the d_cosim check in ngspice without the sign-off tool
# ngspice expands no $ROOT and folds the deck to lower case, so the root's path
# must be in lower case.
$(RTL_BUILD)/cosim_check/run.sp: tb/cosim_check.sp | $(RTL_BUILD)
	mkdir -p $(@D)
	sed -e '1a .param vddd=1.2' -e 's#\$$ROOT#$(CURDIR)#' $< > $@

cosim-check: $(RTL_BUILD)/eggwake_cal_cosim.vvp $(RTL_BUILD)/cosim_check/run.sp
	cd $(RTL_BUILD)/cosim_check && ngspice -b run.sp | grep -E '^ *[a-z_]+ += '
