* KADRIX analog core power

* Take the core whole, as signoff supplies it (extracted from the layout),
* with the level shifters and clock buffers at top level so that their
* currents can be read apart; benches/power_split.sp splits the core.
xcore vdd vss en ibias trim0 trim1 trim2 osc_ref osc_sen va_ref va_sen kadrix_core
.include $ROOT/spice/kadrix_analog_blocks.inc

* Read the core and shifter currents apart
.probe i(xcore,1) i(xls_ref,1) i(xls_sen,1) i(xls_ref,3) i(xls_sen,3)

* Supplies, bench current and inputs
* Both supplies ramp up in 2 us and each run starts from zero with uic,
* because an operating point leaves the rings and level shifters metastable.
* The bench current comes from a sink with 10 GOhm and 100 fF across it. The logic
* inputs reach the macro through 10 kOhm with 100 ns edges, and trim
* holds code 3, the middle of the range.
Vdd vdd 0 PWL(0 0 2u {vdd})
Vddd vddd 0 PWL(0 0 2u {vdd})
Ibias ibias 0 5n
Rbias ibias 0 10G
Cbias ibias 0 100f
Ven en_source 0 PWL(0 0 {en_at} 0 {en_at+0.1u} {vdd})
.param en_at=10u
Ren en_source en 10k
Vtrim0 trim0_source 0 {vdd}
Rtrim0 trim0_source trim0 10k
Vtrim1 trim1_source 0 {vdd}
Rtrim1 trim1_source trim1 10k
Vtrim2 trim2_source 0 0
Rtrim2 trim2_source trim2 10k
Vss vss 0 0

* Solve with KLU, as the other whole-circuit transients do
.options klu

.control
set num_threads=1

* Average every supply current after settling
tran 0.1u 450u 0 0.5u uic
meas tran total avg i(vdd) from=300u to=450u
meas tran logic avg i(vddd) from=300u to=450u
meas tran core avg xcore:vdd#branch from=300u to=450u
meas tran ls_ref avg xls_ref:vdd#branch from=300u to=450u
meas tran ls_sen avg xls_sen:vdd#branch from=300u to=450u
meas tran ls_ref_va avg xls_ref:va#branch from=300u to=450u
meas tran ls_sen_va avg xls_sen:va#branch from=300u to=450u
meas tran supply avg v(vdd) from=300u to=450u

* Print each block's current
let i_bias_regs_rings_na = core*1e9
echo "i_bias_regs_rings_na = $&i_bias_regs_rings_na"
let i_ls_ref_na = ls_ref*1e9
echo "i_ls_ref_na = $&i_ls_ref_na"
let i_ls_sen_na = ls_sen*1e9
echo "i_ls_sen_na = $&i_ls_sen_na"
let i_ls_ref_from_va_na = ls_ref_va*1e9
echo "i_ls_ref_from_va_na = $&i_ls_ref_from_va_na"
let i_ls_sen_from_va_na = ls_sen_va*1e9
echo "i_ls_sen_from_va_na = $&i_ls_sen_from_va_na"
let i_clock_buffers_na = -logic*1e9
echo "i_clock_buffers_na = $&i_clock_buffers_na"
let i_core_na = -total*1e9
echo "i_core_na = $&i_core_na"
let core_power_nw = -total*1e9*supply
echo "core_power_nw = $&core_power_nw"

* Hold en low for the idle current, en_at being 1 s
alterparam en_at=1
rusage time
reset
tran 0.1u 150u 0 0.5u uic
meas tran idle avg i(vdd) from=80u to=150u
meas tran idle_core avg xcore:vdd#branch from=80u to=150u
meas tran idle_ls_ref avg xls_ref:vdd#branch from=80u to=150u
meas tran idle_ls_sen avg xls_sen:vdd#branch from=80u to=150u
meas tran idle_logic avg i(vddd) from=80u to=150u
let i_idle_na = -idle*1e9
echo "i_idle_na = $&i_idle_na"

* Print each block's current with en low
let i_idle_bias_regs_rings_na = idle_core*1e9
echo "i_idle_bias_regs_rings_na = $&i_idle_bias_regs_rings_na"
let i_idle_ls_ref_na = idle_ls_ref*1e9
echo "i_idle_ls_ref_na = $&i_idle_ls_ref_na"
let i_idle_ls_sen_na = idle_ls_sen*1e9
echo "i_idle_ls_sen_na = $&i_idle_ls_sen_na"
let i_idle_clock_buffers_na = -idle_logic*1e9
echo "i_idle_clock_buffers_na = $&i_idle_clock_buffers_na"

* Print the analysis CPU time for the CI table
rusage time
.endc
.end
