# Temperature error table tests
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts error_table.tcl]

proc table {case corner} {
    global here script
    set code [catch {exec tclsh $script [file join $here cases $case] $corner 2>@1} output]
    return [list $code $output]
}

test error-table-good {each sample, the miss over 2.5 C and the spread} -body {
    lassign [table error_good tt] code output
    list $code [regexp -line {^1 +3 +0\.276 +1\.145 +ok$} $output] [regexp -line {^2 +4 +0\.302 +2\.610 +miss$} $output] \
        [regexp -line {^misses over 2\.5 C = 1$} $output] [regexp -line {^largest worst error = 2\.610 C, mean 1\.878 C$} $output] \
        [regexp -line {^kept codes = 3 \(1\), 4 \(1\)$} $output]
} -result {0 1 1 1 1 1}

test error-table-corner {only the corner asked for is read} -body {
    lassign [table error_good ss] code output
    list $code [regexp -line {^samples = 1$} $output] [regexp -line {^largest worst error = 0\.900 C} $output]
} -result {0 1 1}

test error-table-swapped {the largest error is found whichever sample holds it} -body {
    lassign [table error_swapped tt] code output
    list $code [regexp -line {^largest worst error = 2\.610 C} $output]
} -result {0 1}

test error-table-failed {a run without figures is listed and counted} -body {
    lassign [table error_failed tt] code output
    list $code [regexp -line {^2 +- +- +- +failed} $output] [regexp -line {^failed runs = 1$} $output]
} -result {0 1 1}

test error-table-garbled {a figure that is not a number fails} -body {
    lassign [table error_garbled tt] code output
    list $code [regexp {temp_error_c '1.14x'} $output]
} -result {1 1}

test error-table-missing {a corner without runs fails} -body {
    lassign [table error_good ff] code output
    list $code [regexp {no error runs at ff} $output]
} -result {1 1}

cleanupTests
