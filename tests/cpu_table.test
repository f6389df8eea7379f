# CPU table tests
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts cpu_table.tcl]
set cases [file join $here cases]

# Run the table script on case folders and return its output or its error
proc cpu_table {args} {
    global script cases
    set folders {}
    foreach name $args {
        lappend folders [file join $cases $name spec]
    }
    exec tclsh $script {*}$folders
}

test cpu-sums {user and system seconds, and the analysis times of a signoff deck, add up to minutes} -body {
    set text [cpu_table cpu_good]
    list [regexp -line {^\| Bench \| tt \| ss \| ff \| all \|$} $text] \
        [regexp -line {^\| trim \| 2.0 \| 5.0 \| - \| 7.0 \|$} $text] \
        [regexp -line {^\| conversion \| - \| - \| 1.5 \| 1.5 \|$} $text] \
        [regexp -line {^\| stability \| 1.0 \| - \| - \| 1.0 \|$} $text] \
        [regexp -line {^timed CPU minutes = 9.5$} $text] \
        [regexp {ctrl_cases} $text]
} -result {1 1 1 1 1 0}

test cpu-missing {a deck without its CPU time fails} -body {
    cpu_table cpu_missing
} -returnCodes error -match glob -result {*no CPU time at*search_0c.cpu*}

test cpu-garbled {a garbled CPU line fails} -body {
    cpu_table cpu_garbled
} -returnCodes error -match glob -result {*no cpu_seconds line in*}

test cpu-untimed {a signoff deck whose log has no analysis time fails} -body {
    cpu_table cpu_untimed
} -returnCodes error -match glob -result {*no analysis time in*run.log*}

test cpu-analysis-garbled {a garbled analysis time fails} -body {
    cpu_table cpu_garbled_analysis
} -returnCodes error -match glob -result {*unparsed analysis time line*twelve*}

test cpu-no-log {a signoff deck without its log fails} -body {
    cpu_table cpu_nolog
} -returnCodes error -match glob -result {*no log at*run.log*}

test cpu-no-folder {a missing run folder fails} -body {
    cpu_table no_such_case
} -returnCodes error -match glob -result {*no run folder at*}

test cpu-samples {every mismatch sample adds to its corner, with decks in subfolders and the CPU file of an earlier run} -body {
    set text [cpu_table cpu_samples]
    list [regexp -line {^\| Bench \| tt \| ss \| all \|$} $text] \
        [regexp -line {^\| error \| 2.2 \| 1.5 \| 3.7 \|$} $text] \
        [regexp -line {^timed CPU minutes = 3.7$} $text]
} -result {1 1 1}

test cpu-samples-missing {a deck in a sample's subfolder without its CPU time fails} -body {
    cpu_table cpu_samples_missing
} -returnCodes error -match glob -result {*dc.cpu*}

cleanupTests
