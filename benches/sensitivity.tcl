# KADRIX ratio sensitivity bench
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts kadrix_measure.tcl]
source [file join $root scripts kadrix_sim.tcl]
source [file join $root scripts kadrix_search.tcl]

set vdd [kadrix::env_value SIGNOFF_VDD]
set folder [kadrix::env_value SIGNOFF_DIR]

# Trim the reference first
set code [dict get [kadrix::alpha_search $folder $vdd] code]
puts "trim_code = $code"

# Measure the ratio either side of 35 C
set ratios {}
foreach temperature {30 40} {
    set wave [kadrix::run_transient $folder ratio_${temperature}c $temperature \
        [kadrix::analog_fixture $vdd 10 [kadrix::trim_fixed $vdd $code]] \
        $kadrix::fixed_stop_us {v(clk_ref) v(clk_sen)}]
    set reference [kadrix::clock_frequency $wave v(clk_ref) $vdd $kadrix::fixed_from_us $kadrix::fixed_stop_us]
    set sensor [kadrix::clock_frequency $wave v(clk_sen) $vdd $kadrix::fixed_from_us $kadrix::fixed_stop_us]
    dict set ratios $temperature [expr {$sensor / $reference}]
    puts [format "ratio_%dc = %.6f" $temperature [dict get $ratios $temperature]]
}
puts [format "ratio_tc_pct = %.4f" [kadrix::tempco_pct [dict get $ratios 30] [dict get $ratios 40] 30 40]]
