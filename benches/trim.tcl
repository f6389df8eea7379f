# KADRIX reference trim bench
source [file join [file dirname [info script]] .. scripts kadrix_bench.tcl]

# Bracket the flattest code at both insertions
set search [kadrix::alpha_search $folder $vdd]
set code [dict get $search code]
kadrix::write_search_table $search [file join $folder alpha_search.txt]
puts "trim_code = $code"
foreach temperature {0 70} {
    foreach step [lsort -integer [dict keys [dict get $search ref $temperature]]] {
        puts [format "fref_code%d_%dc_khz = %.3f" $step $temperature [expr {[dict get $search ref $temperature $step] / 1e3}]]
    }
    puts [format "fsen_%dc_khz = %.3f" $temperature [expr {[dict get $search sen $temperature] / 1e3}]]
    puts [format "vb_%dc_mv = %.2f" $temperature [expr {[dict get $search vb $temperature] * 1e3}]]
}

# Hold the kept code at 35 C
# The search has read the kept code at 0 and 70 C already, at the end of its
# hold, where it has settled as far as a fixed run from en. The searches and
# this deck start at reltol 1e-3. Where one of them stops and runs again at
# 1e-4, which reads f_ref 0.02 to 0.14 % lower on the fixed-code decks,
# fref_drift carries up to that much; the bench log names each such deck.
set fixed [kadrix::fixed_points $folder $code [list [list fixed_35c 35 $vdd]]]
set readings [dict create \
    0 [dict get $search ref 0 $code] \
    35 [dict get $fixed fixed_35c ref] \
    70 [dict get $search ref 70 $code]]
foreach temperature {0 35 70} {
    puts [format "fref_%dc_khz = %.4f" $temperature [expr {[dict get $readings $temperature] / 1e3}]]
}
puts [format "fref_drift_pct = %.4f" [kadrix::drift_pct $readings 35]]
