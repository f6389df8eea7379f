# KADRIX alpha search on kadrix_analog

namespace eval kadrix {
    # Reference alpha of each trim code, 132/(123 - 2*code) from the divider units
    variable alpha_of_code {1.0732 1.0909 1.1092 1.1282 1.1478 1.1681 1.1892 1.2110}

    # Search timing, set for each process by set_search_timing: the first
    # code also covers start-up from en, and each reading ends its code's
    # hold. The readings pick the code and give the kept code's frequency at
    # 0 and 70 C.
    variable search_first_us 270
    variable search_hold_us 100
    variable search_window_us 50

    # Fixed-code runs: the window holds three whole periods of the sensor
    # ring wherever its edges fall, at the lowest temperature of a fixed run
    # (30 C), and starts once every period is within 1 % of final
    variable fixed_from_us 240
    variable fixed_stop_us 350
    variable fixed_minimum_periods 3

    # Typical flattest code, held where a bench does not search
    variable typical_code 3
}

# Fit the windows to the process
# En rises at 10 us. The start cell releases the rings 96, 145 and 177 us
# after en at ff, tt and ss, and every period is within 1 % of final by 143,
# 204 and 259 us after en (settle bench, codes 0 and 7), so each first
# reading starts after that.
# After a one-code step the rings run within 0.1 % in 55 us at tt and 45 us
# at ff. On the extracted core two periods of the slowest code take 31 us at
# tt and 61 us at ss (code 0, 0 C), so the slow process reads over 100 us,
# 60 us after each step.
# A fixed-code window spans four sensor periods at 30 C or more: 26, 58 and
# 9.2 us a period at tt, ss and ff on the extracted core (sensitivity bench,
# CI run of commit 2703057), so tt reads 110 us, ss 300 us and ff 60 us.
proc kadrix::set_search_timing {process} {
    variable search_first_us
    variable search_hold_us
    variable search_window_us
    variable fixed_from_us
    variable fixed_stop_us
    switch -- $process {
        ss {
            lassign {400 160 100 300 600} search_first_us search_hold_us search_window_us fixed_from_us fixed_stop_us
        }
        ff {
            lassign {240 90 50 240 300} search_first_us search_hold_us search_window_us fixed_from_us fixed_stop_us
        }
        default {
            lassign {270 100 50 240 350} search_first_us search_hold_us search_window_us fixed_from_us fixed_stop_us
        }
    }
}

# Search the flattest code at both insertions
# The bracketing search reads codes 2 to 4 first, around the typical code,
# and then two codes at a time on the side where the change of f_ref crosses
# zero, since that change falls as the code rises. The full search steps all
# eight codes in one transient and serves the alpha sweep.
# The bracketing search starts loose, as the fixed-code decks do, and a deck
# that stops runs again tight. The full search starts tight, because at
# reltol 1e-3 the ss and ff searches stopped during code 0.
proc kadrix::alpha_search {folder vdd {mode bracket} {temperatures {0 70}}} {
    switch -- $mode {
        bracket { set codes {2 3 4}; set tolerance loose }
        full { set codes {7 6 5 4 3 2 1 0}; set tolerance tight }
        default { error "search mode '$mode' is neither bracket nor full" }
    }
    set result [dict create temperatures $temperatures]
    lassign $temperatures cold_temperature hot_temperature
    set cold {}
    set hot {}

    # Read rounds until the crossing is bracketed, four at most
    for {set round 1} {$round <= 4} {incr round} {
        set part [kadrix::read_codes $folder $vdd $codes $round $temperatures $tolerance]
        if {$round == 1} {
            foreach temperature $temperatures {
                dict set result sen $temperature [dict get $part sen $temperature]
                dict set result vb $temperature [dict get $part vb $temperature]
            }
        }
        set cold [dict merge $cold [dict get $part ref $cold_temperature]]
        set hot [dict merge $hot [dict get $part ref $hot_temperature]]
        if {$mode eq "full"} {
            set decision [list kept [kadrix::pick_code $cold $hot $codes]]
        } else {
            set decision [kadrix::bracket_codes $cold $hot]
        }
        if {[lindex $decision 0] eq "kept"} {
            break
        }
        set codes [lindex $decision 1]
        puts "search round $round: reading codes $codes next"
    }
    if {[lindex $decision 0] ne "kept"} {
        error "no code kept after four search rounds"
    }
    dict set result ref $cold_temperature $cold
    dict set result ref $hot_temperature $hot
    dict set result code [lindex $decision 1]
    return $result
}

# Step some codes inside one transient per insertion and read each
# The first code also covers start-up from en, and each reading ends its
# code's hold.
proc kadrix::read_codes {folder vdd codes round temperatures {tolerance tight}} {
    variable search_first_us
    variable search_hold_us
    variable search_window_us
    set stop [expr {$search_first_us + ([llength $codes] - 1) * $search_hold_us}]

    # Run both insertions side by side
    set jobs {}
    foreach temperature $temperatures {
        lappend jobs [list search${round}_${temperature}c $temperature \
            [kadrix::analog_fixture $vdd 10 [kadrix::trim_stepped $vdd $codes $search_first_us $search_hold_us]] \
            $stop {v(clk_ref) v(clk_sen) v(xcore.vb)}]
    }
    set waves [kadrix::run_transients $folder $jobs $tolerance]

    # Read each code at the end of its hold
    set result [dict create]
    foreach temperature $temperatures {
        set wave [dict get $waves search${round}_${temperature}c]
        set readings {}
        foreach code $codes {
            set end [expr {$search_first_us + [lsearch -exact $codes $code] * $search_hold_us}]
            # Take two whole periods at least, since the slowest code at ss gives
            # only about three inside the window.
            set frequency [kadrix::clock_frequency $wave v(clk_ref) $vdd [expr {$end - $search_window_us}] $end 2]
            dict set readings $code $frequency
        }
        dict set result ref $temperature $readings
        dict set result sen $temperature [kadrix::clock_frequency $wave v(clk_sen) $vdd [expr {$search_first_us - $search_window_us}] $stop]
        dict set result vb $temperature [kadrix::window_average [dict get $wave time] [dict get $wave v(xcore.vb)] \
            [expr {($search_first_us - $search_window_us) * 1e-6}] [expr {$stop * 1e-6}]]
    }
    return $result
}

# Write the search as a table, one row a code
proc kadrix::write_search_table {search path} {
    variable alpha_of_code
    lassign [dict get $search temperatures] cold hot
    set handle [open $path w]
    puts $handle [format "%-5s %-6s %-14s %-14s %-10s" code alpha "f_ref ${cold} C" "f_ref ${hot} C" change]
    foreach code {0 1 2 3 4 5 6 7} {
        if {![dict exists $search ref $cold $code]} {
            puts $handle [format "%-5d %-6.4f not read" $code [lindex $alpha_of_code $code]]
            continue
        }
        set low [dict get $search ref $cold $code]
        set high [dict get $search ref $hot $code]
        puts $handle [format "%-5d %-6.4f %-14.3f %-14.3f %+.2f %%" $code [lindex $alpha_of_code $code] \
            [expr {$low / 1e3}] [expr {$high / 1e3}] [expr {($high / $low - 1.0) * 100.0}]]
    }
    puts $handle [format "sensor %-6.2f %-14.3f %-14.3f %+.2f %%" 1.00 [expr {[dict get $search sen $cold] / 1e3}] \
        [expr {[dict get $search sen $hot] / 1e3}] [expr {([dict get $search sen $hot] / [dict get $search sen $cold] - 1.0) * 100.0}]]
    puts $handle [format "vb     %-6s %-14.2f %-14.2f mV" - [expr {[dict get $search vb $cold] * 1e3}] [expr {[dict get $search vb $hot] * 1e3}]]
    puts $handle "kept code [dict get $search code]"
    close $handle
}

# Hold one code at several temperatures and supplies, side by side
# Each point is {name temperature supply}. The result maps each name to the
# reference and sensor frequencies.
proc kadrix::fixed_points {folder code points} {
    variable fixed_from_us
    variable fixed_stop_us
    variable fixed_minimum_periods
    set jobs {}
    foreach point $points {
        lassign $point name temperature supply
        lappend jobs [list $name $temperature \
            [kadrix::analog_fixture $supply 10 [kadrix::trim_fixed $supply $code]] \
            $fixed_stop_us {v(clk_ref) v(clk_sen)}]
    }
    set waves [kadrix::run_transients $folder $jobs]
    set result [dict create]
    foreach point $points {
        lassign $point name temperature supply
        set wave [dict get $waves $name]
        foreach ring {ref sen} {
            dict set result $name $ring [kadrix::clock_frequency $wave v(clk_$ring) $supply \
                $fixed_from_us $fixed_stop_us $fixed_minimum_periods]
        }
    }
    return $result
}
