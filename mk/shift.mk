# Frequency shift of the start cell

SHIFT_CORNERS := tt ss ff
SHIFT_RUN := build/start_shift
SHIFT_NAMES := f_start_hz f_plain_hz shift_pct va_difference_uv

.PHONY: start-shift

# Run the ring with its start cell beside a plain ring at each corner
# The corners, supplies and run lengths are those of the ring-ls bench.
start-shift: build/xschem/kadrix_ring.spice
	rm -rf $(SHIFT_RUN)
	@for corner in $(SHIFT_CORNERS); do \
	  case $$corner in \
	    tt) set -- $(RING_LS_LIBS_tt) $(RING_LS_TEMP_tt) $(RING_LS_VDD_tt) $(RING_LS_VA_tt) $(RING_LS_ACTIVE_tt) ;; \
	    ss) set -- $(RING_LS_LIBS_ss) $(RING_LS_TEMP_ss) $(RING_LS_VDD_ss) $(RING_LS_VA_ss) $(RING_LS_ACTIVE_ss) ;; \
	    ff) set -- $(RING_LS_LIBS_ff) $(RING_LS_TEMP_ff) $(RING_LS_VDD_ff) $(RING_LS_VA_ff) $(RING_LS_ACTIVE_ff) ;; \
	  esac; \
	  folder=$(SHIFT_RUN)/$$corner; \
	  mkdir -p $$folder; \
	  cp $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit benches/start_shift.sp build/xschem/kadrix_ring.spice $$folder/; \
	  echo 'set num_threads=1' >> $$folder/.spiceinit; \
	  { \
	    echo ".lib cornerMOSlv.lib $$1"; \
	    echo ".lib cornerCAP.lib $$2"; \
	    echo ".lib cornerRES.lib $$3"; \
	    echo ".temp $$4"; \
	    echo ".param vdd=$$5 va=$$6 t_active=$$7"; \
	    echo ".csparam vdd=$$5 va=$$6 t_active=$$7"; \
	  } > $$folder/corner.inc; \
	  echo "start-shift: running $$corner at va $$6 V in $$folder"; \
	  (cd $$folder && ngspice -b start_shift.sp > start_shift.log 2>&1) & \
	done; wait
	@status=0; echo "corner va_V f_start_hz f_plain_hz shift_pct"; \
	for corner in $(SHIFT_CORNERS); do \
	  log=$(SHIFT_RUN)/$$corner/start_shift.log; \
	  for name in $(SHIFT_NAMES); do \
	    grep -qE "^$$name = [-+0-9.eE]+$$" $$log || { echo "start-shift: no $$name at $$corner"; status=1; }; \
	  done; \
	  va=$$(sed -n 's/^\.param .*va=\([^ ]*\).*/\1/p' $(SHIFT_RUN)/$$corner/corner.inc); \
	  printf "%s %s" $$corner $$va; \
	  for name in f_start_hz f_plain_hz shift_pct; do printf " %s" "$$(sed -n "s/^$$name = //p" $$log)"; done; \
	  echo; \
	done; exit $$status
