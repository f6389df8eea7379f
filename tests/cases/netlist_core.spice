* Test input: a netlist that defines kadrix_core, as an extraction does
.subckt kadrix_ring va vss out run
.ends kadrix_ring
  .SUBCKT  KADRIX_CORE vdd vss en ibias trim0 trim1 trim2 osc_ref osc_sen va_ref va_sen
.ends kadrix_core
