# Second-order trim correction from the typical model

.PHONY: trim-correction

# Fit c2 to the typical parameter set and keep it beside the procedure
trim-correction:
	tclsh scripts/trim_correction.tcl rtl/params/kadrix_model_tt.txt scripts/kadrix_trim_correction.tcl
