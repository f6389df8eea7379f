# KADRIX crossing run
source [file join [file dirname [info script]] .. scripts kadrix_bench.tcl]

# Hold the lowest and highest trim codes at the corner's own temperature and
# supply; both clocks must toggle, so the rings run and the shifters switch.
set temperature [kadrix::env_value SIGNOFF_TEMP]
set result [dict create]
foreach code {0 7} {
    set fixed [kadrix::fixed_points $folder $code [list [list code$code $temperature $vdd]]]
    dict set result $code [dict get $fixed code$code]
}
foreach code {0 7} {
    puts [format "fref_code%d_khz = %.3f" $code [expr {[dict get $result $code ref] / 1e3}]]
}
set sen [dict get $result 0 sen]
puts [format "fsen_khz = %.3f" [expr {$sen / 1e3}]]
puts [format "ratio_code0 = %.5f" [expr {$sen / [dict get $result 0 ref]}]]
puts [format "ratio_code7 = %.5f" [expr {[dict get $result 7 sen] / [dict get $result 7 ref]}]]
