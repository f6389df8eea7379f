# Alpha sweep table tests
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts alpha_table.tcl]
set cases [file join $here cases]

# Run the table script on one case and return its output or its error
proc table {name} {
    global script cases
    exec tclsh $script [file join $cases $name]
}

test table-rows {every code, the sensor and Vb reach the table} -body {
    set text [table alpha_search_good.txt]
    list [regexp -line {^Vb \(mV\)\s+-\s+331.40\s+277.80} $text] \
        [regexp -line {^3\s+1.13\s+100.000\s+97.000\s+-3.00 %} $text] \
        [regexp -line {^sensor\s+1.00\s+30.000\s+42.000\s+\+40.00 %} $text] \
        [regexp {here code 3, which leaves 3 codes below it and 4 above it} $text]
} -result {1 1 1 1}

test table-no-vb {a table without its Vb line fails} -body {
    table alpha_search_no_vb.txt
} -returnCodes error -match glob -result {*lacks the kept code or the Vb line*}

test table-garbled {a garbled frequency fails} -body {
    table alpha_search_garbled.txt
} -returnCodes error -match glob -result {*unparsed line*}

test table-missing {a missing file fails} -body {
    table no_such_file.txt
} -returnCodes error -match glob -result {*no alpha search table*}

cleanupTests
