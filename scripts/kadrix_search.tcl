# KADRIX alpha search on kadrix_analog

namespace eval kadrix {
    # Reference alpha of each trim code
    variable alpha_of_code {1.07 1.09 1.11 1.13 1.15 1.17 1.19 1.21}

    # Search timing: the first code also covers start-up from en
    variable search_first_us 800
    variable search_hold_us 300
    variable search_window_us 200

    # Fixed-code runs
    variable fixed_from_us 500
    variable fixed_stop_us 800
}

# Step all eight codes inside one transient per insertion and keep the flattest
proc kadrix::alpha_search {folder vdd {temperatures {0 70}}} {
    variable search_first_us
    variable search_hold_us
    variable search_window_us
    set codes {0 1 2 3 4 5 6 7}
    set stop [expr {$search_first_us + 7 * $search_hold_us}]
    set result [dict create temperatures $temperatures]
    foreach temperature $temperatures {
        set wave [kadrix::run_transient $folder search_${temperature}c $temperature \
            [kadrix::analog_fixture $vdd 10 [kadrix::trim_stepped $vdd $codes $search_first_us $search_hold_us]] \
            $stop {v(clk_ref) v(clk_sen)}]
        set readings {}
        foreach code $codes {
            set end [expr {$search_first_us + $code * $search_hold_us}]
            set frequency [kadrix::clock_frequency $wave v(clk_ref) $vdd [expr {$end - $search_window_us}] $end]
            dict set readings $code $frequency
        }
        dict set result ref $temperature $readings
        dict set result sen $temperature [kadrix::clock_frequency $wave v(clk_sen) $vdd [expr {$stop - 2 * $search_window_us}] $stop]
    }
    set cold [dict get $result ref [lindex $temperatures 0]]
    set hot [dict get $result ref [lindex $temperatures end]]
    dict set result code [kadrix::pick_code $cold $hot $codes]
    return $result
}

# Write the search as a table, one row a code
proc kadrix::write_search_table {search path} {
    variable alpha_of_code
    lassign [dict get $search temperatures] cold hot
    set handle [open $path w]
    puts $handle [format "%-5s %-6s %-14s %-14s %-10s" code alpha "f_ref ${cold} C" "f_ref ${hot} C" change]
    foreach code {0 1 2 3 4 5 6 7} {
        set low [dict get $search ref $cold $code]
        set high [dict get $search ref $hot $code]
        puts $handle [format "%-5d %-6.2f %-14.3f %-14.3f %+.2f %%" $code [lindex $alpha_of_code $code] \
            [expr {$low / 1e3}] [expr {$high / 1e3}] [expr {($high / $low - 1.0) * 100.0}]]
    }
    puts $handle [format "sensor %-6.2f %-14.3f %-14.3f %+.2f %%" 1.00 [expr {[dict get $search sen $cold] / 1e3}] \
        [expr {[dict get $search sen $hot] / 1e3}] [expr {([dict get $search sen $hot] / [dict get $search sen $cold] - 1.0) * 100.0}]]
    puts $handle "kept code [dict get $search code]"
    close $handle
}
