# Crossing table tests
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts crossing_table.tcl]
set cases [file join $here cases]

# Run the table script on one case and return its output or its error
proc crossing_table {name args} {
    global script cases
    exec tclsh $script [file join $cases $name crossing] [file join $cases $name stability] {*}$args
}

test crossing-rows {each corner gets its clocks and margins, in the order given} -body {
    set text [crossing_table crossing_good ss_bcs ff_lowv]
    list [regexp -line {^ff_lowv\s+229.40 kHz\s+495.23 kHz\s+142.98 kHz\s+0.62329\s+73.1 deg\s+71.2 deg$} $text] \
        [regexp -line {^ss_bcs\s+40.50 kHz\s+160.25 kHz\s+14.50 kHz\s+0.35802\s+44.2 deg \(under 45\)\s+80.0 deg$} $text] \
        [expr {[string first ss_bcs $text] < [string first ff_lowv $text]}] \
        [regexp -line {^misses = 1$} $text]
} -result {1 1 1 1}

test crossing-no-margin {a stability run without its margins fails} -body {
    crossing_table crossing_nomargin tt
} -returnCodes error -match glob -result {*no pm_ref_deg in*}

test crossing-garbled {a clock that is not a number fails} -body {
    crossing_table crossing_garbled tt
} -returnCodes error -match glob -result {*no fref_code7_khz in*}

test crossing-missing {a corner that was not run fails} -body {
    crossing_table crossing_good ff_wcs
} -returnCodes error -match glob -result {*no log at*}

cleanupTests
