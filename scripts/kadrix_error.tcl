# KADRIX temperature error after trim

source [file join [file dirname [file normalize [info script]]] kadrix_trim.tcl]

namespace eval kadrix {}

# Round a model reading to the counter's whole ratio code
proc kadrix::model_ratio_code {ncount frequencies} {
    if {[llength $frequencies] != 2} {
        error "model reading '$frequencies' is not f_ref and f_sen"
    }
    lassign $frequencies f_ref f_sen
    if {![string is double -strict $f_ref] || ![string is double -strict $f_sen] || $f_ref <= 0 || $f_sen <= 0} {
        error "model reading '$frequencies' holds no two positive frequencies"
    }
    return [expr {int(round($ncount * $f_sen / $f_ref))}]
}

# Write the tester's readings from the model, every ratio code at one
# insertion shifted by that insertion's count
# model maps {temperature code} to {f_ref f_sen}.
proc kadrix::tester_readings {model insertions ncount shifts} {
    set readings {}
    foreach temperature $insertions shift $shifts {
        for {set code 0} {$code < 8} {incr code} {
            set point [list $temperature $code]
            if {![dict exists $model $point]} {
                error "no model reading at $temperature C, code $code"
            }
            set frequencies [dict get $model $point]
            lappend readings [list $temperature $code [lindex $frequencies 0] \
                [expr {[kadrix::model_ratio_code $ncount $frequencies] + $shift}]]
        }
    }
    return $readings
}

# Take the largest error after trim over a range of temperatures
# Every combination of a count shift at each insertion and on the reading
# is tried. insertions maps each insertion point to the model's reading,
# and range each rating point {temperature kept_code}. The result holds
# the kept code, the worst signed error with its temperature and shifts,
# and the largest error of the real-valued ratio with no shift.
proc kadrix::rated_error {insertions_model range_model insertions ncount shifts args} {
    set words [kadrix::trim::compute [kadrix::tester_readings $insertions_model $insertions $ncount \
        [lrepeat [llength $insertions] 0]] $ncount {*}$args]
    set kept [dict get $words code]
    set points {}
    dict for {point frequencies} $range_model {
        lassign $point temperature code
        if {$code == $kept} {
            lappend points $temperature
        }
    }
    if {[llength $points] < 2} {
        error "the rating holds [llength $points] temperatures at the kept code $kept"
    }

    set worst 0.0
    set worst_at {}
    set exact 0.0
    foreach cold $shifts {
        foreach hot $shifts {
            set shifted [kadrix::trim::compute [kadrix::tester_readings $insertions_model $insertions $ncount \
                [list $cold $hot]] $ncount {*}$args]
            if {[dict get $shifted code] != $kept} {
                error "the kept code moved from $kept to [dict get $shifted code] with the ratio codes shifted"
            }
            foreach temperature $points {
                set frequencies [dict get $range_model [list $temperature $kept]]
                set code [kadrix::model_ratio_code $ncount $frequencies]
                foreach shift $shifts {
                    set error [expr {[kadrix::trim::temperature $shifted [expr {$code + $shift}] $ncount {*}$args] - $temperature}]
                    if {$worst_at eq {} || abs($error) > abs($worst)} {
                        set worst $error
                        set worst_at [list $temperature $cold $hot $shift]
                    }
                }
                if {$cold == 0 && $hot == 0} {
                    lassign $frequencies f_ref f_sen
                    set error [expr {[kadrix::trim::temperature $shifted [expr {$ncount * double($f_sen) / $f_ref}] $ncount {*}$args] - $temperature}]
                    set exact [expr {max($exact, abs($error))}]
                }
            }
        }
    }
    return [dict create code $kept worst $worst worst_at $worst_at exact $exact]
}
