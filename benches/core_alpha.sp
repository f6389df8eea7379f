KADRIX core regulator ratios

* Level shifter input stage, the load each ring sees
* The tap drives only the shifter's first sharpening inverter, whose output
* is left unloaded in this short run.
.subckt ls_input va vss in
XM1 sharp1 in va va sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
XM2 sharp1 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends

* Supplies, bench current and inputs
* The supply ramps up in 2 us from zero (uic) and en rises at 10 us with a
* 100 ns edge, so each pass gate starts off and Va rises without the start-up
* overshoot, in which the fast rings cost most of the time points. The bench
* current comes from a sink with 10 GOhm and 100 fF across it, and the logic
* inputs reach the core through 10 kOhm. Trim holds code 3 (alpha 1.1282).
Vdd vdd 0 PWL(0 0 2u {vdd})
Vss vss 0 0
Ibias ibias 0 5n
Rbias ibias 0 10G
Cbias ibias 0 100f
Ven en_source 0 PWL(0 0 10u 0 10.1u {vdd})
Ren en_source en 10k
Vtrim0 trim0_source 0 PWL(0 0 2u {vdd})
Rtrim0 trim0_source trim0 10k
Vtrim1 trim1_source 0 PWL(0 0 2u {vdd})
Rtrim1 trim1_source trim1 10k
Vtrim2 trim2_source 0 0
Rtrim2 trim2_source trim2 10k

xcore vdd vss en ibias trim0 trim1 trim2 osc_ref osc_sen va_ref va_sen kadrix_core

* Load each ring with its level shifter input
xload_ref va_ref vss osc_ref ls_input
xload_sen va_sen vss osc_sen ls_input

.control
set num_threads=1
save v(xcore.vb) v(va_ref) v(va_sen)

* Average Va and Vb after settling
* The 5 nA tail current slews each pass gate and Vb charges its 1 pF, so the
* ratios settle from below, at ss over the first 250 us.
tran 0.1u 300u 0 0.5u uic
meas tran vb_avg avg v(xcore.vb) from=250u to=300u
meas tran va_ref_avg avg v(va_ref) from=250u to=300u
meas tran va_sen_avg avg v(va_sen) from=250u to=300u

* Print both ratios and the larger error against the tap ratios
let vb_mv = vb_avg*1e3
echo "vb_mv = $&vb_mv"
let alpha_ref = va_ref_avg/vb_avg
echo "alpha_ref = $&alpha_ref"
let alpha_sen = va_sen_avg/vb_avg
echo "alpha_sen = $&alpha_sen"
let error_ref = abs(alpha_ref/(132/117) - 1)*100
let error_sen = abs(alpha_sen - 1)*100
let alpha_error_pct = error_ref
if error_sen > error_ref
  let alpha_error_pct = error_sen
end
echo "alpha_error_pct = $&alpha_error_pct"

* Print the analysis CPU time for the CI table
rusage time
.endc
.end
