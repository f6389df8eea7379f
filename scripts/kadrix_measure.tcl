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
# The final frequency is the mean of the last final_periods periods.
proc kadrix::settle_time {edges start tolerance {final_periods 10}} {
    set count [llength $edges]
    if {$count < $final_periods + 3} {
        error "only $count edges, too few to settle against $final_periods final periods"
    }
    set final [kadrix::frequency [lrange $edges end-$final_periods end] $final_periods]
    set settled [lindex $edges 0]
    for {set i 1} {$i < $count} {incr i} {
        set period [expr {[lindex $edges $i] - [lindex $edges [expr {$i - 1}]]}]
        set error_share [expr {abs(1.0 / $period / $final - 1.0)}]
        if {$error_share > $tolerance} {
            set settled [lindex $edges $i]
        }
    }
    if {$settled >= [lindex $edges end-$final_periods]} {
        error "frequency still moving inside the final periods"
    }
    return [expr {$settled - $start}]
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
