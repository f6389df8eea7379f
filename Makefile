# KADRIX build and checks

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := kadrix_bias kadrix_reg kadrix_ring kadrix_ls
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/kadrix.toml

.PHONY: help all netlists test conversion signoff alpha-sweep clean

help:
	@echo "KADRIX targets"
	@echo "  all          build everything that the benches need (netlists, co-simulation image)"
	@echo "  netlists     xschem netlists of the leaf cells in build/xschem"
	@echo "  cosim        Icarus image of kadrix_ctrl for ngspice d_cosim"
	@echo "  test         Tcl measurement tests and the directed logic cases"
	@echo "  conversion   one conversion at 0 and 70 C, typical corner, printing both codes"
	@echo "  signoff      signoff run on $(CONFIG), whole"
	@echo "  alpha-sweep  f_ref at every trim code and f_sen at 0 and 70 C, typical schematic, into doc/alpha_sweep.rst"
	@echo "  mismatch     trim and sensitivity on SAMPLES (10) mismatch seeds at CORNER, into doc/mismatch_CORNER.rst"
	@echo "  power-split  each block's current at tt with en high and low, schematic leaves"
	@echo "  start-shift  ring frequency with the start cell against a plain ring at tt, ss and ff"
	@echo "  injection    ratio across 1/3 in 0.5 C steps at tt, into doc/injection.rst"
	@echo "  crossings    both clocks and both loops at ss_bcs, ff_lowv and ff_wcs, into doc/crossings.rst"
	@echo "  model-params chip model parameter sets at tt, ss and ff from the model bench, into rtl/params"
	@echo "  trim-correction  second-order trim correction from the typical set, into scripts/kadrix_trim_correction.tcl"
	@echo "  error-spread temperature error on ERROR_SAMPLES (30) mismatch seeds at every corner, into doc/temp_error.rst"
	@echo "  layout       core and level shifter layouts in Magic, with their schematic netlists"
	@echo "  layout-picture  doc/kadrix_core_layout.png from the core's GDS"
	@echo "  ring-ls      one ring with its shifter and buffer at CORNER, printing the shifter's charge per cycle"
	@echo "  ctrl-cases   directed kadrix_ctrl testbench in Icarus"
	@echo "  ctrl-synth   map kadrix_ctrl onto sg13g2_stdcell with Yosys and count cells"
	@echo "  cosim-smoke  short ngspice run of kadrix_ctrl through d_cosim"
	@echo "  clean        remove build/"

all: netlists cosim

netlists: $(NETLISTS)

# Netlist one leaf cell as a subcircuit
# xschem needs its own folder in HOME, which CI starts empty.
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --no_x -q -n -s --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@test -s $@

# Run the measurement tests, then the logic cases
test: cosim
	tclsh tests/all.tcl
	$(MAKE) -s ctrl-cases

conversion: all
	signoff sim $(CONFIG) conversion --corner tt

signoff: all
	signoff run $(CONFIG)

# Sweep the trim codes on the typical schematic and keep the table
alpha-sweep: all
	signoff sim benches/studies.toml alpha_sweep --corner tt
	tclsh scripts/alpha_table.tcl build/signoff/studies.sim.alpha_sweep/spec/alpha_sweep/tt/alpha_search.txt > doc/alpha_sweep.rst

-include mk/*.mk

clean:
	rm -rf build
