# KADRIX waveform measurements

namespace eval kadrix {}

# Read an ngspice wrdata file with one time column and a header row
proc kadrix::read_wrdata {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "waveform file $path has fewer than two samples"
    }
    set names [string tolower [regexp -all -inline {\S+} [lindex $lines 0]]]
    set width [llength $names]
    if {$width < 2} {
        error "waveform file $path has no signal columns"
    }
    # Append to one list a column, which keeps a long waveform linear in time
    for {set i 0} {$i < $width} {incr i} {
        set columns($i) {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "line $row of $path has [llength $fields] fields, not $width"
        }
        set i 0
        foreach value $fields {
            if {![string is double -strict $value]} {
                error "line $row of $path holds '$value', not a number"
            }
            lappend columns($i) $value
            incr i
        }
    }
    set result [dict create]
    for {set i 0} {$i < $width} {incr i} {
        dict set result [lindex $names $i] $columns($i)
    }
    return $result
}

# Find rising crossings of a threshold, interpolated in time
proc kadrix::rising_edges {times values threshold} {
    if {[llength $times] != [llength $values]} {
        error "time and value lists differ in length"
    }
    set edges {}
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$time < $previous_time} {
            error "time runs backwards at $time"
        }
        if {$previous_value < $threshold && $value >= $threshold} {
            set share [expr {($threshold - $previous_value) / ($value - $previous_value)}]
            lappend edges [expr {$previous_time + $share * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return $edges
}

# Keep the edges inside a time window
proc kadrix::edges_between {edges from to} {
    set kept {}
    foreach edge $edges {
        if {$edge >= $from && $edge <= $to} {
            lappend kept $edge
        }
    }
    return $kept
}

# Average frequency over whole periods between the first and last edge
proc kadrix::frequency {edges {minimum_periods 4}} {
    set count [llength $edges]
    if {$count - 1 < $minimum_periods} {
        error "only [expr {max($count - 1, 0)}] whole periods, $minimum_periods needed"
    }
    set span [expr {[lindex $edges end] - [lindex $edges 0]}]
    if {$span <= 0} {
        error "edges do not advance in time"
    }
    return [expr {($count - 1) / $span}]
}

# Time-weighted average of a waveform between two times (trapezoids)
proc kadrix::window_average {times values from to} {
    if {[llength $times] != [llength $values]} {
        error "[llength $times] times but [llength $values] values"
    }
    if {$to <= $from} {
        error "window from $from to $to is empty"
    }
    set area 0.0
    set covered 0.0
    set previous_time {}
    foreach time $times value $values {
        if {![string is double -strict $time] || ![string is double -strict $value]} {
            error "sample '$time $value' is not a number"
        }
        if {$previous_time ne {}} {
            if {$time < $previous_time} {
                error "time runs backwards at $time"
            }
            set low [expr {max($previous_time, $from)}]
            set high [expr {min($time, $to)}]
            if {$high > $low && $time > $previous_time} {
                # Interpolate the ends of the part inside the window
                set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
                set at_low [expr {$previous_value + $slope * ($low - $previous_time)}]
                set at_high [expr {$previous_value + $slope * ($high - $previous_time)}]
                set area [expr {$area + 0.5 * ($at_low + $at_high) * ($high - $low)}]
                set covered [expr {$covered + $high - $low}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    if {abs($covered - ($to - $from)) > 1e-9 * ($to - $from)} {
        error "the waveform covers only [format %.3g $covered] s of the [format %.3g [expr {$to - $from}]] s window"
    }
    return [expr {$area / $covered}]
}

# Time after start until every later period stays within a tolerance
# The final frequency is the mean of the last final_periods periods. With
# average_periods above 1, each test takes the mean frequency of that many
# consecutive periods and settles where the last window out of tolerance
# ends, so that single-period jitter does not hide the trend.
proc kadrix::settle_time {edges start tolerance {final_periods 10} {average_periods 1}} {
    if {![string is integer -strict $average_periods] || $average_periods < 1} {
        error "average_periods is '$average_periods', not a whole number of periods"
    }
    set count [llength $edges]
    if {$count < $final_periods + $average_periods + 2} {
        error "only $count edges, too few to settle against $final_periods final periods"
    }
    set final [kadrix::frequency [lrange $edges end-$final_periods end] $final_periods]
    set settled [lindex $edges 0]
    for {set i $average_periods} {$i < $count} {incr i} {
        set span [expr {[lindex $edges $i] - [lindex $edges [expr {$i - $average_periods}]]}]
        set error_share [expr {abs($average_periods / $span / $final - 1.0)}]
        if {$error_share > $tolerance} {
            set settled [lindex $edges $i]
        }
    }
    if {$settled >= [lindex $edges end-$final_periods]} {
        error "frequency still moving inside the final periods"
    }
    return [expr {$settled - $start}]
}

# Reference periods until the mean over a conversion window stays settled
# Each window spans window_periods reference periods from one reference edge.
# The final frequency of each clock is its mean over the last window of the
# run. The result is the number of reference periods from the first reference
# edge to the first window from which every later window, of this clock and
# of the reference alike, lies within tolerance of its final value. At least
# confirm_windows later windows must confirm it, so that a slow tail cannot
# hide in a short run. The other clock's frequency in a window is taken over
# its whole periods inside it, so it needs two edges at least there.
proc kadrix::window_settle_periods {reference other window_periods tolerance {confirm_windows 16}} {
    if {![string is integer -strict $window_periods] || $window_periods < 1} {
        error "window_periods is '$window_periods', not a whole number of periods"
    }
    if {![string is integer -strict $confirm_windows] || $confirm_windows < 1} {
        error "confirm_windows is '$confirm_windows', not a whole number of windows"
    }
    set count [llength $reference]
    set needed [expr {$window_periods + $confirm_windows + 1}]
    if {$count < $needed} {
        error "only $count reference edges, a window of $window_periods periods and $confirm_windows later windows need $needed"
    }
    set last_start [expr {$count - 1 - $window_periods}]
    set final_from [lindex $reference $last_start]
    set final_to [lindex $reference end]
    set final_reference [kadrix::frequency [lrange $reference $last_start end] $window_periods]
    if {$other ne {}} {
        set final_other [kadrix::frequency [kadrix::edges_between $other $final_from $final_to] 1]
    }

    # Walk back from the last window to the first one out of tolerance
    set settled 0
    for {set start [expr {$last_start - 1}]} {$start >= 0} {incr start -1} {
        set stop [expr {$start + $window_periods}]
        set from [lindex $reference $start]
        set to [lindex $reference $stop]
        set error_share [expr {abs($window_periods / ($to - $from) / $final_reference - 1.0)}]
        if {$other ne {}} {
            set frequency [kadrix::frequency [kadrix::edges_between $other $from $to] 1]
            set error_share [expr {max($error_share, abs($frequency / $final_other - 1.0))}]
        }
        if {$error_share > $tolerance} {
            set settled [expr {$start + 1}]
            break
        }
    }
    if {$last_start - $settled < $confirm_windows} {
        error "the mean frequency is still moving: only [expr {$last_start - $settled}] later windows confirm it, $confirm_windows needed"
    }
    return $settled
}

# Check a table of readings keyed by code
proc kadrix::check_readings {readings codes what} {
    if {[dict size $readings] != [llength $codes]} {
        error "$what has [dict size $readings] readings, [llength $codes] expected"
    }
    foreach code $codes {
        if {![dict exists $readings $code]} {
            error "$what has no reading for code $code"
        }
        set value [dict get $readings $code]
        if {![string is double -strict $value] || $value <= 0} {
            error "$what reading for code $code is '$value', not a positive number"
        }
    }
}

# Choose the code whose frequency changes least between two temperatures
# A tie goes to the lower code.
proc kadrix::pick_code {cold hot {codes {0 1 2 3 4 5 6 7}}} {
    kadrix::check_readings $cold $codes "cold insertion"
    kadrix::check_readings $hot $codes "hot insertion"
    set best {}
    set best_change {}
    foreach code [lsort -integer $codes] {
        set change [expr {abs(double([dict get $hot $code]) / [dict get $cold $code] - 1.0)}]
        if {$best eq {} || $change < $best_change} {
            set best $code
            set best_change $change
        }
    }
    return $best
}

# Decide the next codes of a bracketing code search
# The change of f_ref from the cold to the hot insertion falls as the code
# rises, so the flattest code sits where the change crosses zero. Given the
# readings of the codes read so far, this returns {kept CODE} once the
# crossing is bracketed or an end code is reached, else {next CODES} with the
# unread neighbours on the side where the crossing lies.
proc kadrix::bracket_codes {cold hot {lowest 0} {highest 7}} {
    set codes [lsort -integer [dict keys $cold]]
    if {[llength $codes] == 0} {
        error "no readings to bracket"
    }
    kadrix::check_readings $cold $codes "cold insertion"
    kadrix::check_readings $hot $codes "hot insertion"
    set previous {}
    foreach code $codes {
        if {![string is integer -strict $code] || $code < $lowest || $code > $highest} {
            error "code '$code' lies outside $lowest to $highest"
        }
        set change [expr {double([dict get $hot $code]) / [dict get $cold $code] - 1.0}]
        if {$previous ne {} && $change > $previous} {
            error "the change rises from [format %+.3f%% [expr {$previous * 100}]] to [format %+.3f%% [expr {$change * 100}]] at code $code, so it is not monotonic"
        }
        dict set changes $code $change
        set previous $change
    }

    # Find the lowest code read whose change is at or below zero
    set first_low {}
    foreach code $codes {
        if {[dict get $changes $code] <= 0} {
            set first_low $code
            break
        }
    }

    # Every code read runs fast when hot: look higher, or keep the top code
    if {$first_low eq {}} {
        set top [lindex $codes end]
        if {$top == $highest} {
            return [list kept $top]
        }
        return [list next [kadrix::unread_codes [list [expr {$top + 1}] [expr {$top + 2}]] $codes $lowest $highest]]
    }

    # The crossing lies below the lowest code read: look lower
    set below [expr {$first_low - 1}]
    if {$first_low > $lowest && ![dict exists $changes $below]} {
        return [list next [kadrix::unread_codes [list [expr {$first_low - 2}] $below] $codes $lowest $highest]]
    }

    # Bracketed: keep the smaller change, the lower code on a tie
    if {$first_low == $lowest} {
        return [list kept $first_low]
    }
    set pair [list $below $first_low]
    return [list kept [kadrix::pick_code [dict filter $cold key {*}$pair] [dict filter $hot key {*}$pair] $pair]]
}

# Keep the candidate codes that lie in range and are not read yet
proc kadrix::unread_codes {candidates read lowest highest} {
    set result {}
    foreach code $candidates {
        if {$code >= $lowest && $code <= $highest && $code ni $read} {
            lappend result $code
        }
    }
    return $result
}

# Largest deviation in percent of any reading from the reference reading
proc kadrix::drift_pct {readings reference_key} {
    if {![dict exists $readings $reference_key]} {
        error "no reference reading at $reference_key"
    }
    set reference [dict get $readings $reference_key]
    if {![string is double -strict $reference] || $reference <= 0} {
        error "reference reading '$reference' is not a positive number"
    }
    set worst 0.0
    dict for {key value} $readings {
        if {![string is double -strict $value] || $value <= 0} {
            error "reading at $key is '$value', not a positive number"
        }
        set deviation [expr {abs(double($value) / $reference - 1.0) * 100.0}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return $worst
}

# Temperature coefficient of a ratio in percent per kelvin, from two points
proc kadrix::tempco_pct {ratio_low ratio_high temp_low temp_high} {
    foreach value [list $ratio_low $ratio_high] {
        if {![string is double -strict $value] || $value <= 0} {
            error "ratio '$value' is not a positive number"
        }
    }
    if {$temp_high <= $temp_low} {
        error "temperatures $temp_low and $temp_high are not in rising order"
    }
    return [expr {100.0 * log(double($ratio_high) / $ratio_low) / ($temp_high - $temp_low)}]
}

# Find ratios pinned at a rational value across a temperature scan
# Fits ln(ratio) against temperature by least squares, then again over the
# points whose fit lies further than margin_pct from the target and whose
# ratio lies at least lock_pct from it, and calls a point locked
# when its ratio sits within lock_pct of the target while its fit lies more
# than margin_pct away. Returns a dictionary of the fit's slope in %/K, each
# point's deviation from the target and from the fit in %, and the locked
# temperatures.
proc kadrix::lock_scan {temperatures ratios target {lock_pct 0.02} {margin_pct 0.1}} {
    if {[llength $temperatures] != [llength $ratios] || [llength $ratios] < 4} {
        error "lock scan needs four or more temperatures, each with one ratio"
    }
    foreach temperature $temperatures ratio $ratios {
        if {![string is double -strict $temperature] || ![string is double -strict $ratio] || $ratio <= 0} {
            error "lock scan reading '$temperature $ratio' is not a temperature and a positive ratio"
        }
    }
    if {![string is double -strict $target] || $target <= 0} {
        error "lock scan target '$target' is not a positive ratio"
    }

    # Fit once over every point, then again without those at or near the target
    set used [lsearch -all -not -exact $temperatures {}]
    for {set pass 0} {$pass < 2} {incr pass} {
        set n 0
        set sx 0.0
        set sy 0.0
        set sxx 0.0
        set sxy 0.0
        foreach index $used {
            set x [lindex $temperatures $index]
            set y [expr {log([lindex $ratios $index])}]
            incr n
            set sx [expr {$sx + $x}]
            set sy [expr {$sy + $y}]
            set sxx [expr {$sxx + $x * $x}]
            set sxy [expr {$sxy + $x * $y}]
        }
        set denominator [expr {$n * $sxx - $sx * $sx}]
        if {$n < 2 || $denominator == 0} {
            error "lock scan has too few points away from the target to fit"
        }
        set slope [expr {($n * $sxy - $sx * $sy) / $denominator}]
        set offset [expr {($sy - $slope * $sx) / $n}]
        set used {}
        set index 0
        foreach temperature $temperatures ratio $ratios {
            set fit_pct [expr {100.0 * ($offset + $slope * $temperature - log($target))}]
            set from_target [expr {100.0 * log($ratio / $target)}]
            if {abs($fit_pct) > $margin_pct && abs($from_target) >= $lock_pct} {
                lappend used $index
            }
            incr index
        }
    }

    # Compare each point with the target and with the fit
    set points {}
    set locked {}
    foreach temperature $temperatures ratio $ratios {
        set from_target [expr {100.0 * log($ratio / $target)}]
        set fit_pct [expr {100.0 * ($offset + $slope * $temperature - log($target))}]
        set from_fit [expr {$from_target - $fit_pct}]
        lappend points [list $temperature $ratio $from_target $from_fit]
        if {abs($from_target) < $lock_pct && abs($fit_pct) > $margin_pct} {
            lappend locked $temperature
        }
    }
    return [dict create slope_pct [expr {100.0 * $slope}] points $points locked $locked]
}

# Read named figures from a bench or ngspice log
# Each figure stands on a line of its own as "NAME = VALUE" or "NAME VALUE";
# a missing log, a missing figure or a value that is not a number fails.
proc kadrix::log_figures {path names} {
    if {![file readable $path]} {
        error "no log at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set figures [dict create]
    foreach name $names {
        if {![regexp -line "^$name =? *(\[-+0-9.eE\]+)\$" $text -> value] || ![string is double -strict $value]} {
            error "no $name in $path"
        }
        dict set figures $name $value
    }
    return $figures
}

# Averaged load of a ring held at a fixed va inside one window
# The ring is read over whole periods from the first rising edge of its
# clock after from_time to the last one before to_time. The supply current
# is the current into the ring's va, positive. The result holds the
# frequency, the mean current, and the load as va over that current and as
# the switched capacitance current/(va*frequency).
proc kadrix::averaged_ring_load {wave clock current va vdd from_time to_time {minimum_periods 3}} {
    foreach name [list time $clock $current] {
        if {![dict exists $wave $name]} {
            error "no $name in the ring run"
        }
    }
    if {![string is double -strict $va] || $va <= 0} {
        error "va '$va' is not a positive number"
    }
    set times [dict get $wave time]
    set edges [kadrix::edges_between [kadrix::rising_edges $times [dict get $wave $clock] [expr {$vdd / 2.0}]] $from_time $to_time]
    set frequency [kadrix::frequency $edges $minimum_periods]
    set mean [kadrix::window_average $times [dict get $wave $current] [lindex $edges 0] [lindex $edges end]]
    if {$mean <= 0} {
        error "the ring drew no current from va between [lindex $edges 0] and [lindex $edges end] s"
    }
    return [dict create frequency $frequency current $mean \
        resistance [expr {$va / $mean}] capacitance [expr {$mean / ($va * $frequency)}]]
}
