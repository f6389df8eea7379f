# KADRIX injection-lock scan
source [file join [file dirname [info script]] .. scripts kadrix_bench.tcl]

# Hold the typical flattest code from 0.5 C below to 5.5 C, in 0.5 C steps
# At tt the ratio f_sen/f_ref crosses 1/3 near 2.5 C (0.3286 at 0 C, 0.57 %/K).
# The window holds about 17 sensor periods.
set code $kadrix::typical_code
set kadrix::fixed_stop_us 600
set temperatures {-0.5 0.0 0.5 1.0 1.5 2.0 2.5 3.0 3.5 4.0 4.5 5.0 5.5}
puts "trim_code = $code"
set points {}
foreach temperature $temperatures {
    lappend points [list [string map {- m . p} lock_${temperature}c] $temperature $vdd]
}
set fixed [kadrix::fixed_points $folder $code $points]

# Compare each ratio with 1/3 and with the fit through the scan
set ratios {}
foreach point $points {
    set name [lindex $point 0]
    lappend ratios [expr {[dict get $fixed $name sen] / [dict get $fixed $name ref]}]
}
set scan [kadrix::lock_scan $temperatures $ratios [expr {1.0 / 3.0}]]
puts [format "%-8s %-10s %-14s %-14s" temp_c ratio from_third_pct from_fit_pct]
foreach point [dict get $scan points] {
    lassign $point temperature ratio from_target from_fit
    puts [format "%-8.1f %-10.6f %-14.4f %-14.4f" $temperature $ratio $from_target $from_fit]
}
puts [format "ratio_tc_pct = %.4f" [dict get $scan slope_pct]]
puts "locked_points = [llength [dict get $scan locked]]"
