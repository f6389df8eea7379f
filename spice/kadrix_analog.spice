* KADRIX analog macro

.subckt kadrix_analog vdd vddd vss en ibias trim0 trim1 trim2 clk_ref clk_sen
xcore vdd vss en ibias trim0 trim1 trim2 osc_ref osc_sen va_ref va_sen kadrix_core
.include kadrix_analog_blocks.inc
.ends kadrix_analog
