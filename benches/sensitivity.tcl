# KADRIX ratio sensitivity bench
source [file join [file dirname [info script]] .. scripts kadrix_bench.tcl]

# Hold the typical flattest code
# The trim bench keeps code 3 at every corner. One code up changes the
# reference's tempco by -0.06 to -0.08 %/K (its search table), which moves
# the ratio slope by as much the other way.
set code $kadrix::typical_code
puts "trim_code = $code"

# Measure the ratio either side of 35 C
set fixed [kadrix::fixed_points $folder $code [list [list ratio_30c 30 $vdd] [list ratio_40c 40 $vdd]]]
foreach temperature {30 40} {
    set ratio [expr {[dict get $fixed ratio_${temperature}c sen] / [dict get $fixed ratio_${temperature}c ref]}]
    dict set ratios $temperature $ratio
    puts [format "ratio_%dc = %.6f" $temperature $ratio]
}
puts [format "ratio_tc_pct = %.4f" [kadrix::tempco_pct [dict get $ratios 30] [dict get $ratios 40] 30 40]]
