# Chip model fit tests
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts kadrix_fit.tcl]

set cases [file join $here cases]
set known [kadrix::read_params [file join $cases fit_params_good.txt]]

# Make block readings from the model's own equations
proc model_readings {params} {
    set dc {}
    foreach temperature {0 10 20 30 40 50 60 70} {
        set vb [kadrix::model_vb $params $temperature]
        set va_sen [kadrix::model_va $params sen 0 $temperature]
        for {set code 0} {$code < 8} {incr code} {
            lappend dc [list $temperature $code $vb [kadrix::model_va $params ref $code $temperature] $va_sen]
        }
    }
    set rings [dict create]
    foreach ring {ref sen} codes {{0 3 7} {0 0 0}} shares {{1 1 1} {0.98 1.0 1.02}} {
        foreach temperature {0 35 70} {
            foreach code $codes share $shares {
                set va [expr {$share * [kadrix::model_va $params $ring $code $temperature]}]
                dict lappend rings $ring [list $temperature $va [kadrix::model_frequency $params $ring $va $temperature] 3e-9]
            }
        }
    }
    set held [dict create]
    foreach ring {ref sen} codes {{2 4} {0}} {
        foreach code $codes {
            set va [kadrix::model_va $params $ring $code 50]
            dict lappend held $ring [list 50 $va [kadrix::model_frequency $params $ring $va 50] 3e-9]
        }
    }
    return [dict create plan full dc $dc ring $rings held_out $held]
}

# Make lean readings: sweeps at 0, 35 and 70 C and each ring at 0 and 70 C
proc lean_readings {params} {
    set dc {}
    foreach temperature {70 35 0} {
        set vb [kadrix::model_vb $params $temperature]
        set va_sen [kadrix::model_va $params sen 0 $temperature]
        for {set code 0} {$code < 8} {incr code} {
            lappend dc [list $temperature $code $vb [kadrix::model_va $params ref $code $temperature] $va_sen]
        }
    }
    set rings [dict create]
    foreach ring {ref sen} code {3 0} {
        foreach temperature {70 0} {
            set va [kadrix::model_va $params $ring $code $temperature]
            dict lappend rings $ring [list $temperature $va [kadrix::model_frequency $params $ring $va $temperature] 3e-9]
        }
    }
    return [dict create plan lean dc $dc ring $rings]
}

# Largest relative difference between two parameter sets
proc worst_difference {first second} {
    set worst 0.0
    set where {}
    dict for {name value} $first {
        if {$name eq "corner"} {
            continue
        }
        set other [dict get $second $name]
        set scale [expr {max(abs($value), 1e-6)}]
        set difference [expr {abs($other - $value) / $scale}]
        if {$difference > $worst} {
            set worst $difference
            set where $name
        }
    }
    return [list $worst $where]
}

proc file_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

set readings [model_readings $known]

test fit-recovers {the fit returns the parameters that made the readings} -body {
    puts "  fitting readings made from [file tail [file join $cases fit_params_good.txt]]"
    set fitted [kadrix::fit_model $readings tt]
    lassign [worst_difference $known $fitted] worst where
    expr {$worst < 1e-6 ? "ok" : "$where off by $worst"}
} -result ok

test fit-names {the fit returns exactly the file's names, in order} -body {
    expr {[dict keys [kadrix::fit_model $readings tt]] eq [kadrix::param_names]}
} -result 1

test fit-residuals-zero {readings on the model leave no residual} -body {
    set residuals [kadrix::fit_residuals $readings [kadrix::fit_model $readings tt]]
    set worst 0.0
    foreach name {ref_ring sen_ring ref_held_out sen_held_out vb alpha} {
        set worst [expr {max($worst, abs([lindex [dict get $residuals $name] 0]))}]
    }
    expr {$worst < 1e-6}
} -result 1

test fit-signs {a slope factor of 1.35 and a falling Vb come back, not 2.7 or a rising Vb} -body {
    set fitted [kadrix::fit_model $readings tt]
    list [format %.4f [dict get $fitted ref_n]] [format %.6f [dict get $fitted vb1]] [format %.3f [dict get $fitted ref_m]]
} -result {1.3500 -0.001100 1.500}

test fit-residual-catches {a reading 0.5 % high shows as a residual} -body {
    set points [dict get $readings ring ref]
    lassign [lindex $points 4] temperature va frequency current
    lset points 4 [list $temperature $va [expr {$frequency * 1.005}] $current]
    set shifted $readings
    dict set shifted ring ref $points
    set residuals [kadrix::fit_residuals $shifted [kadrix::fit_model $shifted tt]]
    expr {abs([lindex [dict get $residuals ref_ring] 0]) > 0.1}
} -result 1

test fit-missing-code {dc readings without code 5 fail} -body {
    set partial $readings
    dict set partial dc [lsearch -all -inline -not -index 1 [dict get $readings dc] 5]
    kadrix::fit_model $partial tt
} -returnCodes error -result {dc readings have no point at code 5}

test fit-garbled-number {a garbled frequency fails and names the point} -body {
    set points [dict get $readings ring sen]
    lset points 2 2 4.1e4x
    set garbled $readings
    dict set garbled ring sen $points
    kadrix::fit_model $garbled tt
} -returnCodes error -result {ring sen point 3 has frequency '4.1e4x', not a positive number}

test fit-two-temperatures {ring runs at two temperatures fail} -body {
    set two $readings
    dict set two ring ref [lsearch -all -inline -not -index 0 [dict get $readings ring ref] 35]
    kadrix::fit_model $two tt
} -returnCodes error -result {ring ref has runs at fewer than 3 temperatures}

test fit-missing-ring {readings without the sensor ring fail} -body {
    set partial $readings
    dict unset partial ring sen
    kadrix::fit_model $partial tt
} -returnCodes error -result {readings have no runs of ring sen}

# Base set with the known n and m but other f0 and v0
set base $known
dict set base ref_f0 250000
dict set base ref_v0 0.31
dict set base sen_f0 17000
dict set base sen_v0 0.45
set lean [lean_readings $known]

test lean-recovers {a lean fit takes n and m from the base and recovers f0 and v0 from two points} -body {
    set fitted [kadrix::fit_model $lean tt_sample1 $base]
    set result {}
    foreach name {ref_f0 ref_v0 ref_n ref_m sen_f0 sen_v0 sen_n sen_m vb1 alpha_ref3 alpha_sen_t1} {
        set want [dict get $known $name]
        set error [expr {abs([dict get $fitted $name] - $want) / abs($want)}]
        if {$error > 1e-9} {
            lappend result "$name [dict get $fitted $name], not $want"
        }
    }
    lappend result [dict get $fitted corner]
} -result tt_sample1

test lean-shifted {a sensor 1 % faster at 70 C alone raises v0 by n ln(1.01) / (1/(g vt) at 0 C - 1/(g vt) at 70 C)} -body {
    set points [dict get $lean ring sen]
    lset points 0 2 [expr {[lindex $points 0 2] * 1.01}]
    set shifted $lean
    dict set shifted ring sen $points
    set fitted [kadrix::fit_model $shifted tt $base]
    set nt [dict get $known sen_nt]
    set cold [expr {[kadrix::thermal_voltage 0] * (1.0 + $nt * (0 - 27.0))}]
    set hot [expr {[kadrix::thermal_voltage 70] * (1.0 + $nt * (70 - 27.0))}]
    set expected [expr {[dict get $known sen_n] * log(1.01) / (1.0 / $cold - 1.0 / $hot)}]
    list [format %.6f [expr {([dict get $fitted sen_v0] - [dict get $known sen_v0]) / $expected}]] \
        [expr {[dict get $fitted sen_n] == [dict get $known sen_n]}] \
        [format %.6f [expr {[kadrix::model_frequency $fitted sen [lindex $points 0 1] 70] / [lindex $points 0 2]}]]
} -result {1.000000 1 1.000000}

test lean-no-base {lean readings without a base fail} -body {
    kadrix::fit_model $lean tt
} -returnCodes error -result {lean readings need a base parameter set for n and m}

test lean-garbled-base {a base with a garbled slope factor fails} -body {
    set garbled $base
    dict set garbled sen_n 1.4x
    kadrix::fit_model $lean tt $garbled
} -returnCodes error -result {base parameter set has sen_n '1.4x', not a number}

test lean-base-missing {a base without ref_m fails} -body {
    set partial $base
    dict unset partial ref_m
    kadrix::fit_model $lean tt $partial
} -returnCodes error -result {base parameter set has no ref_m}

test lean-base-negative {a base with a negative slope factor fails} -body {
    set negative $base
    dict set negative ref_n -1.35
    kadrix::fit_model $lean tt $negative
} -returnCodes error -result {base parameter set has ref_n -1.35, not a positive number}

test lean-one-temperature {lean runs at one temperature fail} -body {
    set one $lean
    dict set one ring ref [lsearch -all -inline -not -index 0 [dict get $lean ring ref] 70]
    kadrix::fit_model $one tt $base
} -returnCodes error -result {ring ref has runs at fewer than 2 temperatures}

test full-with-base {full readings refuse a base} -body {
    kadrix::fit_model $readings tt $base
} -returnCodes error -result {full readings fit every term, so they take no base parameter set}

test fit-no-plan {readings that do not say their plan fail} -body {
    set untagged $readings
    dict unset untagged plan
    kadrix::fit_model $untagged tt
} -returnCodes error -result {readings do not say their plan, full or lean}

test params-round-trip {a written file reads back the same} -setup {
    set path [makeFile {} fit_round_trip.txt]
} -body {
    kadrix::write_params $known $path tests/fit.test
    set back [kadrix::read_params $path]
    list [lindex [worst_difference $known $back] 0] [string match "*Generated by tests/fit.test*" [file_text $path]]
} -cleanup {
    removeFile fit_round_trip.txt
} -result {0.0 1}

foreach {name result} {
    missing {entry 'sen_m' is missing from *fit_params_missing.txt}
    duplicated {entry 'ref_n' appears twice in *fit_params_duplicated.txt (again on line *)}
    unknown {unknown entry 'ref_q' on line * of *fit_params_unknown.txt}
    garbled {entry 'vb1' in *fit_params_garbled.txt is '-0.00l1', not a number}
    bad_corner {entry 'corner' in *fit_params_bad_corner.txt is '3tt', not a word}
} {
    test params-$name "a parameter file with a $name entry is rejected" -body {
        kadrix::read_params [file join $cases fit_params_$name.txt]
    } -returnCodes error -match glob -result $result
}

test params-no-file {a missing file fails} -body {
    kadrix::read_params [file join $cases fit_params_absent.txt]
} -returnCodes error -match glob -result {no parameter file at *fit_params_absent.txt}

test params-write-incomplete {a set without ref_m is not written} -body {
    set partial $known
    dict unset partial ref_m
    kadrix::write_params $partial [file join [temporaryDirectory] fit_never.txt] tests/fit.test
} -returnCodes error -match glob -result {parameter set has no ref_m, so * is not written}

cleanupTests
