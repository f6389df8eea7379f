# kadrix_ctrl logic, testbench, synthesis and co-simulation

CTRL_RTL := rtl/kadrix_ctrl.sv
CTRL_COSIM_RTL := rtl/kadrix_ctrl_cosim.sv
CTRL_TB := tests/ctrl/kadrix_ctrl_tb.sv
CTRL_BUILD := build/ctrl
COSIM_BUILD := build/cosim
STDCELL_LIB := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: ctrl-cases ctrl-synth cosim cosim-smoke

# Build and run the directed testbench from a clean folder
ctrl-cases: $(CTRL_RTL) $(CTRL_TB)
	rm -rf $(CTRL_BUILD)
	mkdir -p $(CTRL_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -o $(CTRL_BUILD)/kadrix_ctrl_tb.vvp -s kadrix_ctrl_tb $(CTRL_TB) $(CTRL_RTL)
	cd $(CTRL_BUILD) && vvp -n kadrix_ctrl_tb.vvp | tee kadrix_ctrl_tb.log

# Map onto sg13g2_stdcell and print the cell count
ctrl-synth: $(CTRL_RTL)
	mkdir -p $(CTRL_BUILD)
	yosys -q -l $(CTRL_BUILD)/synth.log -p 'read_slang $(CTRL_RTL); synth -top kadrix_ctrl; dfflibmap -liberty $(STDCELL_LIB); abc -liberty $(STDCELL_LIB); opt_clean; tee -q -o $(CTRL_BUILD)/cells.txt stat -liberty $(STDCELL_LIB); write_verilog -noattr $(CTRL_BUILD)/kadrix_ctrl_synth.v'
	@grep -E '^ +[0-9].*(cells|sg13g2_)|Chip area' $(CTRL_BUILD)/cells.txt

# Compile the co-simulation image that d_cosim loads
cosim: $(COSIM_BUILD)/kadrix_ctrl.vvp

$(COSIM_BUILD)/kadrix_ctrl.vvp: $(CTRL_COSIM_RTL) $(CTRL_RTL)
	mkdir -p $(COSIM_BUILD)
	iverilog -g2012 -o $@ -s kadrix_ctrl_cosim $(CTRL_COSIM_RTL) $(CTRL_RTL)

# Run the smoke deck with $ROOT filled in, as the signoff tool does
cosim-smoke: $(COSIM_BUILD)/kadrix_ctrl.vvp
	rm -rf $(COSIM_BUILD)/smoke
	mkdir -p $(COSIM_BUILD)/smoke
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit $(COSIM_BUILD)/smoke/
	sed 's|\$$ROOT|$(CURDIR)|g' tests/cosim/cosim_smoke.sp > $(COSIM_BUILD)/smoke/cosim_smoke.sp
	@echo "running ngspice in $(COSIM_BUILD)/smoke, log in cosim_smoke.log"
	cd $(COSIM_BUILD)/smoke && ngspice -b cosim_smoke.sp > cosim_smoke.log 2>&1
	@grep -E '^(code|done|done_rise) +=' $(COSIM_BUILD)/smoke/cosim_smoke.log
