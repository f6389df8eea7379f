# KADRIX chip model fit

namespace eval kadrix {
    variable boltzmann_over_charge 8.617333e-5
    variable model_t0_c 27.0
}

# Names of the parameter file, in the order written
proc kadrix::param_names {} {
    set names {corner t0_c vb0 vb1 vb2}
    for {set code 0} {$code < 8} {incr code} {
        lappend names alpha_ref$code alpha_ref${code}_t1 alpha_ref${code}_t2
    }
    lappend names alpha_sen alpha_sen_t1 alpha_sen_t2
    foreach ring {ref sen} {
        lappend names ${ring}_f0 ${ring}_va0 ${ring}_v0 ${ring}_n ${ring}_nt ${ring}_m
    }
    return $names
}

proc kadrix::thermal_voltage {temperature} {
    variable boltzmann_over_charge
    return [expr {$boltzmann_over_charge * ($temperature + 273.15)}]
}

# Solve a linear least-squares problem by modified Gram-Schmidt
# Each row of rows is one equation's coefficients; targets holds the right
# sides. Columns are scaled to unit length first, because Va/vt and 1/vt are
# nearly collinear over 0 to 70 C.
proc kadrix::least_squares {rows targets} {
    set count [llength $rows]
    if {$count != [llength $targets]} {
        error "least squares: $count rows but [llength $targets] targets"
    }
    if {$count == 0} {
        error "least squares: no equations"
    }
    set width [llength [lindex $rows 0]]
    if {$count < $width} {
        error "least squares: $count equations for $width unknowns"
    }

    # Gather and scale the columns
    for {set j 0} {$j < $width} {incr j} {
        set column {}
        foreach row $rows {
            if {[llength $row] != $width} {
                error "least squares: rows differ in length"
            }
            lappend column [lindex $row $j]
        }
        set norm [expr {sqrt([kadrix::dot $column $column])}]
        if {$norm == 0} {
            error "least squares: column $j is zero"
        }
        lappend scales $norm
        set columns($j) [kadrix::scaled $column [expr {1.0 / $norm}]]
    }

    # Orthogonalise
    set residual $targets
    for {set j 0} {$j < $width} {incr j} {
        set length [expr {sqrt([kadrix::dot $columns($j) $columns($j)])}]
        if {$length < 1e-10} {
            error "least squares: column $j depends on the others, so the points do not fix every term"
        }
        set q($j) [kadrix::scaled $columns($j) [expr {1.0 / $length}]]
        set r($j,$j) $length
        for {set k [expr {$j + 1}]} {$k < $width} {incr k} {
            set r($j,$k) [kadrix::dot $q($j) $columns($k)]
            set columns($k) [kadrix::added $columns($k) $q($j) [expr {-$r($j,$k)}]]
        }
        set projection($j) [kadrix::dot $q($j) $residual]
        set residual [kadrix::added $residual $q($j) [expr {-$projection($j)}]]
    }

    # Back-substitute and undo the scaling
    for {set j [expr {$width - 1}]} {$j >= 0} {incr j -1} {
        set sum $projection($j)
        for {set k [expr {$j + 1}]} {$k < $width} {incr k} {
            set sum [expr {$sum - $r($j,$k) * $solution($k)}]
        }
        set solution($j) [expr {$sum / $r($j,$j)}]
    }
    set result {}
    for {set j 0} {$j < $width} {incr j} {
        lappend result [expr {$solution($j) / [lindex $scales $j]}]
    }
    return $result
}

proc kadrix::dot {first second} {
    set sum 0.0
    foreach a $first b $second {
        set sum [expr {$sum + $a * $b}]
    }
    return $sum
}

proc kadrix::scaled {vector factor} {
    set result {}
    foreach value $vector {
        lappend result [expr {$value * $factor}]
    }
    return $result
}

proc kadrix::added {vector other factor} {
    set result {}
    foreach a $vector b $other {
        lappend result [expr {$a + $factor * $b}]
    }
    return $result
}

# Fit a quadratic in T - t0_c and return {c0 c1 c2}
proc kadrix::fit_quadratic {temperatures values what} {
    variable model_t0_c
    set distinct [lsort -unique -real $temperatures]
    if {[llength $distinct] < 3} {
        error "$what has readings at [llength $distinct] temperatures, 3 or more needed"
    }
    set rows {}
    foreach temperature $temperatures {
        set offset [expr {$temperature - $model_t0_c}]
        lappend rows [list 1.0 $offset [expr {$offset * $offset}]]
    }
    return [kadrix::least_squares $rows $values]
}

# Quadratic in T - t0_c from a parameter dictionary
proc kadrix::quadratic_value {params name temperature} {
    set offset [expr {$temperature - [dict get $params t0_c]}]
    return [expr {[dict get $params $name] + [dict get $params ${name}_t1] * $offset + [dict get $params ${name}_t2] * $offset * $offset}]
}

proc kadrix::model_vb {params temperature} {
    set offset [expr {$temperature - [dict get $params t0_c]}]
    return [expr {[dict get $params vb0] + [dict get $params vb1] * $offset + [dict get $params vb2] * $offset * $offset}]
}

# Regulator output of the model: ring ref with a trim code, or ring sen
proc kadrix::model_va {params ring code temperature} {
    switch -- $ring {
        ref { set alpha [kadrix::quadratic_value $params alpha_ref$code $temperature] }
        sen { set alpha [kadrix::quadratic_value $params alpha_sen $temperature] }
        default { error "ring '$ring' is neither ref nor sen" }
    }
    return [expr {$alpha * [kadrix::model_vb $params $temperature]}]
}

# Ring frequency of the model at a supply va and temperature
proc kadrix::model_frequency {params ring va temperature} {
    if {$ring ni {ref sen}} {
        error "ring '$ring' is neither ref nor sen"
    }
    set t0 [dict get $params t0_c]
    set vt [kadrix::thermal_voltage $temperature]
    set ratio [expr {($temperature + 273.15) / ($t0 + 273.15)}]
    foreach name {f0 va0 v0 n nt m} {
        set $name [dict get $params ${ring}_$name]
    }
    set slope_factor [expr {$n * (1.0 + $nt * ($temperature - $t0))}]
    return [expr {$f0 * ($va0 / $va) * exp(($va - $v0) / ($slope_factor * $vt)) * pow($ratio, $m)}]
}

# Check the readings that the fit needs
proc kadrix::check_fit_readings {readings} {
    foreach key {dc ring} {
        if {![dict exists $readings $key]} {
            error "readings have no $key entry"
        }
    }
    set index 0
    foreach point [dict get $readings dc] {
        incr index
        if {[llength $point] != 5} {
            error "dc point $index is '$point', not temperature, code, vb, va_ref and va_sen"
        }
        lassign $point temperature code vb va_ref va_sen
        if {![string is double -strict $temperature]} {
            error "dc point $index has temperature '$temperature', not a number"
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 7} {
            error "dc point $index has code '$code', not 0 to 7"
        }
        foreach name {vb va_ref va_sen} {
            set value [set $name]
            if {![string is double -strict $value] || $value <= 0} {
                error "dc point $index has $name '$value', not a positive number"
            }
        }
        dict lappend temperatures $code $temperature
    }
    for {set code 0} {$code < 8} {incr code} {
        if {![dict exists $temperatures $code]} {
            error "dc readings have no point at code $code"
        }
    }
    foreach ring {ref sen} {
        if {![dict exists $readings ring $ring]} {
            error "readings have no runs of ring $ring"
        }
        kadrix::check_ring_points [dict get $readings ring $ring] "ring $ring"
    }
    if {[dict exists $readings held_out]} {
        dict for {ring points} [dict get $readings held_out] {
            kadrix::check_ring_points $points "held-out ring $ring"
        }
    }
}

# Check a parameter dictionary: every name, each value a number but the corner
proc kadrix::check_params {params what} {
    if {[catch {dict size $params}]} {
        error "$what is not a dictionary of names and values"
    }
    foreach name [kadrix::param_names] {
        if {![dict exists $params $name]} {
            error "$what has no $name"
        }
        set value [dict get $params $name]
        if {$name eq "corner"} {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                error "$what has corner '$value', not a word"
            }
        } elseif {![string is double -strict $value]} {
            error "$what has $name '$value', not a number"
        }
    }
    foreach ring {ref sen} {
        foreach name {f0 va0 n} {
            if {[dict get $params ${ring}_$name] <= 0} {
                error "$what has ${ring}_$name [dict get $params ${ring}_$name], not a positive number"
            }
        }
    }
}

proc kadrix::check_ring_points {points what} {
    set index 0
    foreach point $points {
        incr index
        if {[llength $point] != 4} {
            error "$what point $index is '$point', not temperature, va, frequency and current"
        }
        lassign $point temperature va frequency current
        if {![string is double -strict $temperature]} {
            error "$what point $index has temperature '$temperature', not a number"
        }
        foreach name {va frequency current} {
            set value [set $name]
            if {![string is double -strict $value] || $value <= 0} {
                error "$what point $index has $name '$value', not a positive number"
            }
        }
    }
}

# Fit the chip model to the block readings of one corner
# Full readings fit every term of each ring. Lean readings hold each ring at
# two temperatures, which fix f0 and v0 alone, so n and m come from base,
# the parameter set of the nominal full fit at the same corner.
proc kadrix::fit_model {readings corner {base {}}} {
    variable model_t0_c
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $corner]} {
        error "corner '$corner' is not a word"
    }
    if {![dict exists $readings plan]} {
        error "readings do not say their plan, full or lean"
    }
    set plan [dict get $readings plan]
    switch -- $plan {
        full {
            if {$base ne {}} {
                error "full readings fit every term, so they take no base parameter set"
            }
        }
        lean {
            if {$base eq {}} {
                error "lean readings need a base parameter set for n and m"
            }
            kadrix::check_params $base "base parameter set"
        }
        default { error "readings have plan '$plan', neither full nor lean" }
    }
    kadrix::check_fit_readings $readings
    set params [dict create corner $corner t0_c $model_t0_c]

    # Fit Vb and each regulator's Va/Vb
    set temperatures {}
    set vbs {}
    set sen_ratios {}
    foreach point [dict get $readings dc] {
        lassign $point temperature code vb va_ref va_sen
        lappend temperatures $temperature
        lappend vbs $vb
        lappend sen_ratios [expr {double($va_sen) / $vb}]
        dict lappend code_temperatures $code $temperature
        dict lappend code_ratios $code [expr {double($va_ref) / $vb}]
    }
    lassign [kadrix::fit_quadratic $temperatures $vbs "vb"] vb0 vb1 vb2
    dict set params vb0 $vb0
    dict set params vb1 $vb1
    dict set params vb2 $vb2
    for {set code 0} {$code < 8} {incr code} {
        set terms [kadrix::fit_quadratic [dict get $code_temperatures $code] [dict get $code_ratios $code] "alpha_ref$code"]
        foreach suffix {{} _t1 _t2} value $terms {
            dict set params alpha_ref$code$suffix $value
        }
    }
    foreach suffix {{} _t1 _t2} value [kadrix::fit_quadratic $temperatures $sen_ratios "alpha_sen"] {
        dict set params alpha_sen$suffix $value
    }

    # Fit each ring
    # With the slope factor's tempco nt held, ln(f*Va/va0) is linear in
    # Va/(g*vt), 1/(g*vt) and ln(TK/T0K), where g = 1 + nt*(T - t0_c); nt
    # itself is searched. Lean readings take n, nt and m from the base.
    foreach ring {ref sen} {
        set va0 [kadrix::model_va $params $ring 3 $model_t0_c]
        set points [dict get $readings ring $ring]
        set count [llength [lsort -unique -real [lmap point $points {lindex $point 0}]]]
        if {$plan eq "lean"} {
            if {$count < 2} {
                error "ring $ring has runs at fewer than 2 temperatures"
            }
            foreach name {n nt m} {
                set $name [dict get $base ${ring}_$name]
            }
            lassign [kadrix::ring_terms $points $va0 $nt [list $n $m]] log_f0 v0_term
        } else {
            if {$count < 3} {
                error "ring $ring has runs at fewer than 3 temperatures"
            }
            if {[llength $points] < 5} {
                error "ring $ring has [llength $points] runs, 5 needed for f0, v0, n, nt and m"
            }
            set nt [kadrix::search_slope_tempco $points $va0]
            lassign [kadrix::ring_terms $points $va0 $nt] log_f0 inverse_n v0_term m
            if {$inverse_n <= 0} {
                error "ring $ring fits a slope factor of [expr {1.0 / $inverse_n}], not a positive number"
            }
            set n [expr {1.0 / $inverse_n}]
        }
        dict set params ${ring}_f0 [expr {exp($log_f0)}]
        dict set params ${ring}_va0 $va0
        dict set params ${ring}_v0 [expr {-$v0_term * $n}]
        dict set params ${ring}_n $n
        dict set params ${ring}_nt $nt
        dict set params ${ring}_m $m
    }
    return [kadrix::ordered_params $params]
}

# Fit a ring's linear terms with its slope factor's tempco held
# Without fixed, the result is {ln f0, 1/n, -v0/n, m} and the squared
# residual; with fixed {n m}, it is {ln f0, -v0/n}.
proc kadrix::ring_terms {points va0 nt {fixed {}}} {
    variable model_t0_c
    set rows {}
    set targets {}
    foreach point $points {
        lassign $point temperature va frequency
        set scaled_vt [expr {[kadrix::thermal_voltage $temperature] * (1.0 + $nt * ($temperature - $model_t0_c))}]
        set warming [expr {log(($temperature + 273.15) / ($model_t0_c + 273.15))}]
        set target [expr {log($frequency * $va / $va0)}]
        if {$fixed ne {}} {
            lassign $fixed n m
            lappend rows [list 1.0 [expr {1.0 / $scaled_vt}]]
            lappend targets [expr {$target - $va / ($n * $scaled_vt) - $m * $warming}]
        } else {
            lappend rows [list 1.0 [expr {$va / $scaled_vt}] [expr {1.0 / $scaled_vt}] $warming]
            lappend targets $target
        }
    }
    set terms [kadrix::least_squares $rows $targets]
    if {$fixed ne {}} {
        return $terms
    }
    set squares 0.0
    foreach row $rows target $targets {
        set error [expr {[kadrix::dot $row $terms] - $target}]
        set squares [expr {$squares + $error * $error}]
    }
    return [list {*}$terms $squares]
}

# Search the slope factor's tempco that fits a ring best
# A grid over -0.5 to +0.5 %/K brackets the least squared residual, and a
# golden-section search narrows it to 1e-12 per K.
proc kadrix::search_slope_tempco {points va0} {
    set best {}
    for {set step -50} {$step <= 50} {incr step} {
        set nt [expr {$step * 1e-4}]
        set squares [lindex [kadrix::ring_terms $points $va0 $nt] end]
        if {$best eq {} || $squares < [lindex $best 1]} {
            set best [list $nt $squares]
        }
    }
    set low [expr {[lindex $best 0] - 1e-4}]
    set high [expr {[lindex $best 0] + 1e-4}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    while {$high - $low > 1e-12} {
        set left [expr {$high - $golden * ($high - $low)}]
        set right [expr {$low + $golden * ($high - $low)}]
        if {[lindex [kadrix::ring_terms $points $va0 $left] end] < [lindex [kadrix::ring_terms $points $va0 $right] end]} {
            set high $right
        } else {
            set low $left
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc kadrix::ordered_params {params} {
    set result [dict create]
    foreach name [kadrix::param_names] {
        dict set result $name [dict get $params $name]
    }
    return $result
}

# Residuals of a fit against its readings, in percent of the reading
# Returns a dictionary: the largest frequency error of each ring over the
# fitted points and over its held-out points, and the largest errors of Vb and
# of each Va/Vb, each as {percent temperature va-or-code}.
proc kadrix::fit_residuals {readings params} {
    set result [dict create]
    foreach ring {ref sen} {
        set worst [list 0.0 {} {}]
        foreach point [dict get $readings ring $ring] {
            lassign $point temperature va frequency
            set error_pct [expr {100.0 * ([kadrix::model_frequency $params $ring $va $temperature] / $frequency - 1.0)}]
            if {abs($error_pct) >= abs([lindex $worst 0])} {
                set worst [list $error_pct $temperature $va]
            }
        }
        dict set result ${ring}_ring $worst
    }
    if {[dict exists $readings held_out]} {
        dict for {ring points} [dict get $readings held_out] {
            set worst [list 0.0 {} {}]
            foreach point $points {
                lassign $point temperature va frequency
                set error_pct [expr {100.0 * ([kadrix::model_frequency $params $ring $va $temperature] / $frequency - 1.0)}]
                if {abs($error_pct) >= abs([lindex $worst 0])} {
                    set worst [list $error_pct $temperature $va]
                }
            }
            dict set result ${ring}_held_out $worst
        }
    }
    set worst_vb [list 0.0 {} {}]
    set worst_alpha [list 0.0 {} {}]
    foreach point [dict get $readings dc] {
        lassign $point temperature code vb va_ref va_sen
        set error_pct [expr {100.0 * ([kadrix::model_vb $params $temperature] / $vb - 1.0)}]
        if {abs($error_pct) >= abs([lindex $worst_vb 0])} {
            set worst_vb [list $error_pct $temperature {}]
        }
        foreach ring {ref sen} va [list $va_ref $va_sen] {
            set ratio [expr {double($va) / $vb}]
            set model [expr {[kadrix::model_va $params $ring $code $temperature] / [kadrix::model_vb $params $temperature]}]
            set error_pct [expr {100.0 * ($model / $ratio - 1.0)}]
            if {abs($error_pct) >= abs([lindex $worst_alpha 0])} {
                set worst_alpha [list $error_pct $temperature [expr {$ring eq "ref" ? "code $code" : "sen"}]]
            }
        }
    }
    dict set result vb $worst_vb
    dict set result alpha $worst_alpha
    return $result
}

# Write a parameter file whose first lines say what generated it
proc kadrix::write_params {params path generator} {
    set lines [list \
        "# KADRIX chip model parameters" \
        "# Generated by $generator; do not edit by hand." \
        "# Units: V, Hz, 1/C and 1/C^2; temperatures in C."]
    foreach name [kadrix::param_names] {
        if {![dict exists $params $name]} {
            error "parameter set has no $name, so $path is not written"
        }
        set value [dict get $params $name]
        if {$name eq "corner"} {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                error "corner '$value' is not a word, so $path is not written"
            }
            lappend lines "$name $value"
        } else {
            if {![string is double -strict $value]} {
                error "parameter $name is '$value', not a number, so $path is not written"
            }
            lappend lines [format "%s %.10g" $name $value]
        }
    }
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
    return $path
}

# Read a parameter file, rejecting a missing, duplicated, unknown or garbled entry
proc kadrix::read_params {path} {
    if {![file readable $path]} {
        error "no parameter file at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set known [kadrix::param_names]
    set params [dict create]
    set number 0
    foreach line [split $text "\n"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "line $number of $path is '$line', not one name and one value"
        }
        lassign $fields name value
        if {$name ni $known} {
            error "unknown entry '$name' on line $number of $path"
        }
        if {[dict exists $params $name]} {
            error "entry '$name' appears twice in $path (again on line $number)"
        }
        if {$name eq "corner"} {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {
                error "entry 'corner' in $path is '$value', not a word"
            }
        } elseif {![string is double -strict $value]} {
            error "entry '$name' in $path is '$value', not a number"
        }
        dict set params $name $value
    }
    foreach name $known {
        if {![dict exists $params $name]} {
            error "entry '$name' is missing from $path"
        }
    }
    return [kadrix::ordered_params $params]
}
