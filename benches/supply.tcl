# KADRIX supply sensitivity bench
source [file join [file dirname [info script]] .. scripts kadrix_bench.tcl]

# Hold the typical flattest code, since this row gates nothing
# The ratio at 35 C is taken at both supply ends, and the slope at 1.3 V
# from 35 to 45 C, so that three decks serve both.
set code $kadrix::typical_code
puts "trim_code = $code"
set fixed [kadrix::fixed_points $folder $code [list \
    [list supply_1v1 35 1.1] [list supply_1v3 35 1.3] [list slope_45c 45 1.3]]]
foreach name {supply_1v1 supply_1v3 slope_45c} {
    dict set ratio $name [expr {[dict get $fixed $name sen] / [dict get $fixed $name ref]}]
}
set shift [expr {100.0 * log([dict get $ratio supply_1v3] / [dict get $ratio supply_1v1])}]
set slope [kadrix::tempco_pct [dict get $ratio supply_1v3] [dict get $ratio slope_45c] 35 45]
puts [format "ratio_shift_pct = %.4f" $shift]
puts [format "ratio_tc_pct = %.4f" $slope]
puts [format "temp_shift_c = %.4f" [expr {abs($shift / $slope)}]]
