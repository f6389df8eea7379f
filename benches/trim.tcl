# KADRIX reference trim bench
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts kadrix_measure.tcl]
source [file join $root scripts kadrix_sim.tcl]
source [file join $root scripts kadrix_search.tcl]

set vdd [kadrix::env_value SIGNOFF_VDD]
set folder [kadrix::env_value SIGNOFF_DIR]

# Search the code at both insertions
set search [kadrix::alpha_search $folder $vdd]
set code [dict get $search code]
puts "trim_code = $code"
kadrix::write_search_table $search [file join $folder alpha_search.txt]

# Hold the kept code from 0 to 70 C
set readings {}
foreach temperature {0 35 70} {
    set wave [kadrix::run_transient $folder fixed_${temperature}c $temperature \
        [kadrix::analog_fixture $vdd 10 [kadrix::trim_fixed $vdd $code]] \
        $kadrix::fixed_stop_us {v(clk_ref) v(clk_sen)}]
    set frequency [kadrix::clock_frequency $wave v(clk_ref) $vdd $kadrix::fixed_from_us $kadrix::fixed_stop_us]
    dict set readings $temperature $frequency
    puts [format "fref_%dc_khz = %.4f" $temperature [expr {$frequency / 1e3}]]
}
puts [format "fref_drift_pct = %.4f" [kadrix::drift_pct $readings 35]]
