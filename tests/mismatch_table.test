# Mismatch table tests
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts mismatch_table.tcl]
set cases [file join $here cases]

# Run the table script on one case and corner and return its output or its error
proc mismatch_table {name corner} {
    global script cases
    exec tclsh $script [file join $cases $name spec] $corner
}

test mismatch-rows {each sample gets its figures and its checks} -body {
    set text [mismatch_table mismatch_good tt]
    list [regexp -line {^nominal\s+3\s+2.1000 %\s+3\s+0.5700 %/K\s+ok$} $text] \
        [regexp -line {^1\s+0\s+5.5000 %\s+1\s+0.2900 %/K\s+miss: trim code 0 leaves no spare code, fref_drift over 5 %, sensitivity under 0.3 %/K$} $text] \
        [regexp -line {^2\s+6\s+1.9000 %\s+6\s+0.6000 %/K\s+ok$} $text] \
        [regexp -line {^samples = 3$} $text] \
        [regexp -line {^misses = 1$} $text]
} -result {1 1 1 1 1}

test mismatch-corner {only the named corner is read} -body {
    set text [mismatch_table mismatch_good ss]
    list [regexp -line {^nominal\s+7\s+9.9000 %\s+7\s+0.1000 %/K\s+miss: trim code 7 leaves no spare code, sensitivity code 7 leaves no spare code, fref_drift over 5 %, sensitivity under 0.3 %/K$} $text] \
        [regexp -line {^samples = 1$} $text]
} -result {1 1}

test mismatch-unpaired {a trim sample without its sensitivity run is printed as not run} -body {
    set text [mismatch_table mismatch_unpaired tt]
    list [regexp -line {^1\s+0\s+5.5000 %\s+-\s+not run\s+miss: trim code 0 leaves no spare code, fref_drift over 5 %$} $text] \
        [regexp -line {^nominal\s+3\s+2.1000 %\s+3\s+0.5700 %/K\s+ok$} $text] \
        [regexp -line {^without a sensitivity run = 1$} $text]
} -result {1 1 1}

test mismatch-orphan {a sensitivity sample without its trim run fails} -body {
    mismatch_table mismatch_orphan tt
} -returnCodes error -match glob -result {*sensitivity sample 1 has no trim run*}

test mismatch-garbled {a garbled figure fails} -body {
    mismatch_table mismatch_garbled tt
} -returnCodes error -match glob -result {*no fref_drift_pct in*}

test mismatch-no-log {a run without its output fails} -body {
    mismatch_table mismatch_nolog tt
} -returnCodes error -match glob -result {*no log at*}

test mismatch-no-runs {a corner with no runs fails} -body {
    mismatch_table mismatch_good ff
} -returnCodes error -match glob -result {*no trim runs at ff*}

cleanupTests
