# KADRIX supply sensitivity bench
source [file join [file dirname [info script]] .. scripts kadrix_bench.tcl]

# Hold the typical flattest code, since this row gates nothing
# The ratio at 35 C is taken at both supply ends, and the slope at 30 and 40 C.
set code $kadrix::typical_code
puts "trim_code = $code"
set fixed [kadrix::fixed_points $folder $code [list \
    [list supply_1v1 35 1.1] [list supply_1v3 35 1.3] \
    [list slope_30c 30 $vdd] [list slope_40c 40 $vdd]]]
foreach name {supply_1v1 supply_1v3 slope_30c slope_40c} {
    dict set ratio $name [expr {[dict get $fixed $name sen] / [dict get $fixed $name ref]}]
}
set shift [expr {100.0 * log([dict get $ratio supply_1v3] / [dict get $ratio supply_1v1])}]
set slope [kadrix::tempco_pct [dict get $ratio slope_30c] [dict get $ratio slope_40c] 30 40]
puts [format "ratio_shift_pct = %.4f" $shift]
puts [format "ratio_tc_pct = %.4f" $slope]
puts [format "temp_shift_c = %.4f" [expr {abs($shift / $slope)}]]
