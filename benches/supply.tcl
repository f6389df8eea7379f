# KADRIX supply sensitivity bench
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts kadrix_measure.tcl]
source [file join $root scripts kadrix_sim.tcl]
source [file join $root scripts kadrix_search.tcl]

set vdd [kadrix::env_value SIGNOFF_VDD]
set folder [kadrix::env_value SIGNOFF_DIR]

# Trim the reference at the corner's supply
set code [dict get [kadrix::alpha_search $folder $vdd] code]
puts "trim_code = $code"

# Measure the ratio at 35 C for each supply, and at 30 and 40 C for the slope
proc ratio_at {folder supply temperature code name} {
    set wave [kadrix::run_transient $folder $name $temperature \
        [kadrix::analog_fixture $supply 10 [kadrix::trim_fixed $supply $code]] \
        $kadrix::fixed_stop_us {v(clk_ref) v(clk_sen)}]
    set reference [kadrix::clock_frequency $wave v(clk_ref) $supply $kadrix::fixed_from_us $kadrix::fixed_stop_us]
    set sensor [kadrix::clock_frequency $wave v(clk_sen) $supply $kadrix::fixed_from_us $kadrix::fixed_stop_us]
    return [expr {$sensor / $reference}]
}
set low [ratio_at $folder 1.1 35 $code supply_1v1]
set high [ratio_at $folder 1.3 35 $code supply_1v3]
set slope [kadrix::tempco_pct [ratio_at $folder $vdd 30 $code slope_30c] [ratio_at $folder $vdd 40 $code slope_40c] 30 40]
set shift [expr {100.0 * log($high / $low)}]
puts [format "ratio_shift_pct = %.4f" $shift]
puts [format "ratio_tc_pct = %.4f" $slope]
puts [format "temp_shift_c = %.4f" [expr {abs($shift / $slope)}]]
