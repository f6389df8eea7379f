# Chip model tests
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts kadrix_model.tcl]

set cases [file join $here cases]
set work [file join [temporaryDirectory] model_runs]
file delete -force $work

# Read the hand-written set straight from its file
proc read_set {path} {
    set params [dict create]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach line [split $text "\n"] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        dict set params {*}[regexp -all -inline {\S+} $line]
    }
    return $params
}

# Evaluate the chip equations for one ring
proc expected {params ring temperature code} {
    dict with params {}
    set dt [expr {$temperature - $t0_c}]
    set kelvin [expr {$temperature + 273.15}]
    set vt [expr {8.617333e-5 * $kelvin}]
    set vb [expr {$vb0 + $vb1 * $dt + $vb2 * $dt * $dt}]
    if {$ring eq "ref"} {
        set alpha [expr {[set alpha_ref$code] + [set alpha_ref${code}_t1] * $dt + [set alpha_ref${code}_t2] * $dt * $dt}]
    } else {
        set alpha [expr {$alpha_sen + $alpha_sen_t1 * $dt + $alpha_sen_t2 * $dt * $dt}]
    }
    set va [expr {$alpha * $vb}]
    foreach name {f0 va0 v0 n nt m} {
        set $name [set ${ring}_$name]
    }
    set slope_factor [expr {$n * (1.0 + $nt * $dt)}]
    return [expr {$f0 * ($va0 / $va) * exp(($va - $v0) / ($slope_factor * $vt)) * pow($kelvin / ($t0_c + 273.15), $m)}]
}

set good [file join $cases model_params_good.txt]
set params [read_set $good]
set points {{0 3} {27 0} {35.5 5} {70 7}}
puts "model tests: running [llength $points] points in Icarus"
set runs [kadrix::model_frequencies $good $points [file join $work good]]

test model-equations {both rings follow the equations within 1e-4 at every point} -body {
    set worst 0.0
    foreach point $points {
        lassign $point temperature code
        lassign [dict get $runs $point] f_ref f_sen
        foreach ring {ref sen} value [list $f_ref $f_sen] {
            set error_share [expr {abs($value / [expected $params $ring $temperature $code] - 1.0)}]
            set worst [expr {max($worst, $error_share)}]
        }
    }
    expr {$worst < 1e-4}
} -result 1

test model-known-value {f_ref at code 3 and 0 C stands at its known value} -body {
    format %.1f [lindex [dict get $runs {0 3}] 0]
} -result [format %.1f [expected $params ref 0 3]]

test model-sensor-tempco {the sensor ring speeds up from 0 to 70 C, as the set gives} -body {
    set cold [kadrix::model_frequencies $good {{0 3} {70 3}} [file join $work tempco]]
    set rise [expr {[lindex [dict get $cold {70 3}] 1] / [lindex [dict get $cold {0 3}] 1]}]
    set wanted [expr {[expected $params sen 70 3] / [expected $params sen 0 3]}]
    list [expr {$rise > 1.0}] [expr {abs($rise / $wanted - 1.0) < 1e-4}]
} -result {1 1}

test model-code-step {a higher code speeds the reference only} -body {
    set step [kadrix::model_frequencies $good {{27 3} {27 4} {27 2}} [file join $work step]]
    lassign [dict get $step {27 3}] ref3 sen3
    lassign [dict get $step {27 4}] ref4 sen4
    lassign [dict get $step {27 2}] ref2 sen2
    list [expr {$ref4 > $ref3 * 1.01}] [expr {$ref2 < $ref3 / 1.01}] \
        [expr {abs($sen4 / $sen3 - 1.0) < 1e-9}] [expr {abs($sen2 / $sen3 - 1.0) < 1e-9}]
} -result {1 1 1 1}

test model-enable {en low gives no edges and holds both clocks low} -body {
    set folder [file join $work enable]
    file mkdir $folder
    set image [file join $folder model_enable_tb.vvp]
    exec iverilog -g2012 -Wall -o $image -s model_enable_tb [file join $cases model_enable_tb.sv] \
        [file join $here .. rtl kadrix_model.sv] 2>@1
    set output [exec vvp -n $image +kadrix_model_params=$good]
    regexp -line {^low ref (\d+) sen (\d+) level (\S+)$} $output -> low_ref low_sen low_level
    regexp -line {^high ref (\d+) sen (\d+)$} $output -> high_ref high_sen
    regexp -line {^again ref (\d+) sen (\d+) level (\S+)$} $output -> again_ref again_sen again_level
    list $low_ref $low_sen $low_level [expr {$high_ref > 20 && $high_sen > 20}] $again_ref $again_sen $again_level
} -result {0 0 00 1 0 0 00}

test model-missing-file {a missing parameter file ends the run} -body {
    kadrix::model_frequencies [file join $cases model_params_nowhere.txt] {{27 3}} [file join $work missing_file]
} -returnCodes error -match glob -result {*cannot open the parameter file*model_params_nowhere.txt*}

test model-garbled {a garbled entry ends the run, naming it} -body {
    kadrix::model_frequencies [file join $cases model_params_garbled.txt] {{27 3}} [file join $work garbled]
} -returnCodes error -match glob -result {*entry vb1 *is '-1.1e-3x', not a number*}

test model-missing-entry {a missing entry ends the run, naming it} -body {
    kadrix::model_frequencies [file join $cases model_params_missing.txt] {{27 3}} [file join $work missing]
} -returnCodes error -match glob -result {*entry sen_m is missing*}

test model-duplicated {an entry given twice ends the run, naming it} -body {
    kadrix::model_frequencies [file join $cases model_params_duplicated.txt] {{27 3}} [file join $work duplicated]
} -returnCodes error -match glob -result {*entry ref_n is given twice*}

test model-unknown {an unknown entry ends the run, naming it} -body {
    kadrix::model_frequencies [file join $cases model_params_unknown.txt] {{27 3}} [file join $work unknown]
} -returnCodes error -match glob -result {*unknown entry ref_q*}

test model-bad-point {a code outside 0 to 7 is refused before the run} -body {
    kadrix::model_frequencies $good {{27 8}} [file join $work bad_point]
} -returnCodes error -match glob -result {*code '8', not 0 to 7*}

test model-unparsed-line {a point line that does not parse fails} -body {
    kadrix::parse_model_log "point 27.000000 3 1.0e5 garbled 1.0e5 4.0e4\npoints 1" {{27 3}} log.txt
} -returnCodes error -match glob -result {unparsed model line*}

test model-short-run {a run that ends before its last point fails} -body {
    kadrix::parse_model_log "point 27.000000 3 1.0e5 4.0e4 1.0e5 4.0e4" {{27 3} {0 3}} log.txt
} -returnCodes error -match glob -result {*printed 1 points, 2 expected*}

test model-stalled-clock {a clock that disagrees with its real output fails} -body {
    kadrix::parse_model_log "point 27.000000 3 5.0e4 4.0e4 1.0e5 4.0e4\npoints 1" {{27 3}} log.txt
} -returnCodes error -match glob -result {*clk_ref runs at 5.0e4 Hz but f_ref reads 1.0e5 Hz*}

file delete -force $work
cleanupTests
