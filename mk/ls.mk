# Ring and level shifter bench

CORNER ?= tt
RING_LS_LIBS_tt := mos_tt cap_typ res_typ
RING_LS_LIBS_ss := mos_ss cap_wcs res_wcs
RING_LS_LIBS_ff := mos_ff cap_bcs res_bcs
RING_LS_VDD_tt := 1.2
RING_LS_VDD_ss := 1.1
RING_LS_VDD_ff := 1.3
RING_LS_TEMP_tt := 27
RING_LS_TEMP_ss := 0
RING_LS_TEMP_ff := 70
RING_LS_VA_tt := 0.35
RING_LS_VA_ss := 0.40
RING_LS_VA_ff := 0.25

# Each run covers the start timer and 26 ring periods after it; give T_ACTIVE
# with a slower VA.
RING_LS_ACTIVE_tt := 400u
RING_LS_ACTIVE_ss := 1000u
RING_LS_ACTIVE_ff := 220u

RING_LS_LIBS := $(RING_LS_LIBS_$(CORNER))
RING_LS_VDD := $(or $(VDD),$(RING_LS_VDD_$(CORNER)))
RING_LS_VA := $(or $(VA),$(RING_LS_VA_$(CORNER)))
RING_LS_ACTIVE := $(or $(T_ACTIVE),$(RING_LS_ACTIVE_$(CORNER)))
RING_LS_RUN := build/ring_ls/$(CORNER)/va$(RING_LS_VA)_vdd$(RING_LS_VDD)
RING_LS_NAMES := ring_frequency output_frequency edges_per_period charge_vdd charge_va \
	points_per_period en_low_current_vdd en_low_current_va

.PHONY: ring-ls

# Run the ring with its shifter and buffer at one corner
# TOLERANCE=default replaces the options with ngspice's defaults, TOLERANCE=tight
# with the first circuit's chgtol 1e-17, for comparing frequencies.
ring-ls: build/xschem/kadrix_bias.spice build/xschem/kadrix_ring.spice build/xschem/kadrix_ls.spice
	@test -n "$(RING_LS_LIBS)" || { echo "ring-ls: CORNER must be tt, ss or ff"; exit 1; }
	rm -rf $(RING_LS_RUN)
	mkdir -p $(RING_LS_RUN)
	cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit benches/ring_ls.sp $^ $(RING_LS_RUN)/
	@set -- $(RING_LS_LIBS); { \
	  echo ".lib cornerMOSlv.lib $$1"; \
	  echo ".lib cornerCAP.lib $$2"; \
	  echo ".lib cornerRES.lib $$3"; \
	  echo ".temp $(RING_LS_TEMP_$(CORNER))"; \
	  echo ".param vdd=$(RING_LS_VDD) va=$(RING_LS_VA) t_active=$(RING_LS_ACTIVE)"; \
	  echo ".csparam vdd=$(RING_LS_VDD) va=$(RING_LS_VA) t_active=$(RING_LS_ACTIVE)"; \
	  if [ "$(TOLERANCE)" = default ]; then echo ".option reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7"; fi; \
	  if [ "$(TOLERANCE)" = tight ]; then echo ".option chgtol=1e-17 trtol=7"; fi; \
	} > $(RING_LS_RUN)/corner.inc
	@echo "running ngspice in $(RING_LS_RUN), log in ring_ls.log"
	cd $(RING_LS_RUN) && ngspice -b ring_ls.sp > ring_ls.log 2>&1
	@if tr '\r' '\n' < $(RING_LS_RUN)/ring_ls.log | grep -m1 'Timestep too small'; then exit 1; fi
	@status=0; for name in $(RING_LS_NAMES); do \
	  grep -E "^$$name = [-+0-9.eE]+$$" $(RING_LS_RUN)/ring_ls.log || { echo "ring-ls: no $$name"; status=1; }; \
	done; exit $$status
