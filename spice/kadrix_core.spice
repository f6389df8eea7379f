* KADRIX core

.subckt kadrix_core vdd vss en ibias trim0 trim1 trim2 osc_ref osc_sen va_ref va_sen
.include kadrix_core_blocks.inc
.ends kadrix_core
