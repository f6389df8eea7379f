# KADRIX reference trim bench
source [file join [file dirname [info script]] .. scripts kadrix_bench.tcl]

# Search the code at both insertions
set search [kadrix::alpha_search $folder $vdd]
set code [dict get $search code]
kadrix::write_search_table $search [file join $folder alpha_search.txt]
puts "trim_code = $code"
foreach temperature {0 70} {
    foreach step {0 1 2 3 4 5 6 7} {
        puts [format "fref_code%d_%dc_khz = %.3f" $step $temperature [expr {[dict get $search ref $temperature $step] / 1e3}]]
    }
    puts [format "fsen_%dc_khz = %.3f" $temperature [expr {[dict get $search sen $temperature] / 1e3}]]
    puts [format "vb_%dc_mv = %.2f" $temperature [expr {[dict get $search vb $temperature] * 1e3}]]
}

# Hold the kept code from 0 to 70 C
set points {}
foreach temperature {0 35 70} {
    lappend points [list fixed_${temperature}c $temperature $vdd]
}
set fixed [kadrix::fixed_points $folder $code $points]
set readings {}
foreach temperature {0 35 70} {
    set frequency [dict get $fixed fixed_${temperature}c ref]
    dict set readings $temperature $frequency
    puts [format "fref_%dc_khz = %.4f" $temperature [expr {$frequency / 1e3}]]
}
puts [format "fref_drift_pct = %.4f" [kadrix::drift_pct $readings 35]]
