# Rerun of stopped transients
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts kadrix_measure.tcl]
source [file join $here .. scripts kadrix_sim.tcl]

# Run jobs through the fake ngspice in a fresh folder
proc fake_run {names {tolerance loose}} {
    global here
    set folder [file join [temporaryDirectory] retry_[incr ::fake_count]]
    file delete -force $folder
    set jobs {}
    foreach name $names {
        lappend jobs [list $name 27 "* no circuit" 2 {v(clk_ref)}]
    }
    return [list $folder [kadrix::run_transients $folder $jobs $tolerance]]
}

# Signal level of a job's waveform: 1 from the loose run, 2 from the tight one
proc level_of {waves name} {
    return [lindex [dict get $waves $name v(clk_ref)] end]
}

set fake_count 0
set saved_path $::env(PATH)
set saved_env [array get ::env SIGNOFF_*]
set ::env(PATH) [file join $here cases fake_ngspice]:$::env(PATH)
set ::env(SIGNOFF_HEADER) header.spice
set ::env(SIGNOFF_NETLIST) [file join $here cases netlist_core.spice]

test options-loose {decks run at reltol 1e-3 with KLU} -body {
    kadrix::transient_options
} -result {.options klu reltol=1e-3}

test options-tight {a tight deck keeps the configuration's tolerances} -body {
    kadrix::transient_options tight
} -result {.options klu}

test options-garbled {an unknown tolerance fails} -body {
    kadrix::transient_options nokit
} -returnCodes error -match glob -result {*neither loose nor tight*}

test max-step {loose decks take steps of 0.1 us at most, tight ones 0.5 us} -body {
    list [kadrix::max_step] [kadrix::max_step tight]
} -result {0.1u 0.5u}

test max-step-garbled {an unknown tolerance has no step} -body {
    kadrix::max_step nokit
} -returnCodes error -match glob -result {*neither loose nor tight*}

test deck-step {a loose deck holds its step to 0.1 us and a tight one to 0.5 us} -body {
    set folder [file join [temporaryDirectory] retry_steps]
    file mkdir $folder
    set lines {}
    foreach tolerance {loose tight} {
        lassign [kadrix::write_transient $folder step_$tolerance 27 "* no circuit" 2 {v(clk_ref)} $tolerance] deck
        regexp -line {^tran .*$} [kadrix::read_text $deck] line
        lappend lines $line
    }
    set lines
} -result {{tran 0.1u 2u 0 0.1u uic} {tran 0.1u 2u 0 0.5u uic}}

test retry-none {a run that ends keeps its loose waveform and writes no tight deck} -body {
    lassign [fake_run {plain}] folder waves
    list [level_of $waves plain] [file exists [file join $folder plain_tight.sp]]
} -result {1 0}

test retry-stopped {a run that stops early is run again tight, and only that one} -body {
    lassign [fake_run {plain stops}] folder waves
    list [level_of $waves plain] [level_of $waves stops] \
        [file exists [file join $folder stops_tight.sp]] [file exists [file join $folder plain_tight.sp]]
} -result {1 2 1 0}

test retry-tight-deck {the tight deck has no reltol of its own} -body {
    lassign [fake_run {stops}] folder waves
    regexp {reltol} [kadrix::read_text [file join $folder stops_tight.sp]]
} -result 0

test tight-start {a tight job runs once at the configuration's tolerances} -body {
    lassign [fake_run {plain} tight] folder waves
    list [level_of $waves plain] [file exists [file join $folder plain_tight.sp]] [file exists [file join $folder plain.sp]]
} -result {2 1 0}

test tight-start-stops {a tight job that stops fails with no rerun} -body {
    set code [catch {fake_run {always} tight} message]
    list $code [string match {*stopped early on always*} $message] [llength [glob -nocomplain -directory [file join [temporaryDirectory] retry_$::fake_count] *.sp]]
} -result {1 1 1}

test retry-stops-again {a run that stops at both tolerances fails} -body {
    fake_run {always}
} -returnCodes error -match glob -result {*stopped early on always*}

test retry-crash {a run that fails otherwise fails at once, with no rerun} -body {
    set code [catch {fake_run {crash}} message]
    list $code [string match {*ngspice exited with an error on crash*} $message] \
        [file exists [file join [temporaryDirectory] retry_$::fake_count crash_tight.sp]]
} -result {1 1 0}

test stopped-early-missing {a missing log is no stop} -body {
    kadrix::stopped_early [file join [temporaryDirectory] nokit.log]
} -result 0

# Run the conversion bench through the fake ngspice in a folder whose name
# holds the fake's keyword
proc fake_conversion {keyword {process ff}} {
    global here
    set folder [file join [temporaryDirectory] conversion_${keyword}_$process]
    file delete -force $folder
    file mkdir $folder
    set script [file join $here .. benches conversion.tcl]
    set code [catch {exec env SIGNOFF_VDD=1.2 SIGNOFF_DIR=$folder SIGNOFF_PROCESS=$process tclsh $script 2>@1} output]
    return [list $code $output]
}

test conversion-plain {both conversions end at reltol 1e-3, with no rerun} -body {
    lassign [fake_conversion plain] code output
    list $code [regexp -line {^code_rise = 0$} $output] [regexp {rerunning} $output] \
        [regexp -line {^code_0c = 11$} $output]
} -result {0 1 0 1}

test conversion-stops {conversions that stop early run again tight, and their codes are the tight ones} -body {
    lassign [fake_conversion stops] code output
    list $code [regexp -all {rerunning the conversion} $output] [regexp -line {^code_70c = 12$} $output]
} -result {0 2 1}

test conversion-decks {the loose conversion deck sets reltol 1e-3 and 0.1 us steps, the tight one neither} -body {
    set folder [file join [temporaryDirectory] conversion_stops_ff]
    set loose [kadrix::read_text [file join $folder conversion_0c.sp]]
    set tight [kadrix::read_text [file join $folder conversion_0c_tight.sp]]
    list [regexp -line {^\.options klu reltol=1e-3$} $loose] [regexp -line {^tran 0\.2u 6m 0 0\.1u uic$} $loose] \
        [regexp {reltol} $tight] [regexp -line {^tran 0\.2u 6m 0 0\.5u uic$} $tight]
} -result {1 1 0 1}

test conversion-typical-cold {at tt the 0 C conversion starts tight and the 70 C one loose} -body {
    lassign [fake_conversion plain tt] code output
    set folder [file join [temporaryDirectory] conversion_plain_tt]
    list $code [file exists [file join $folder conversion_0c.sp]] [file exists [file join $folder conversion_0c_tight.sp]] \
        [file exists [file join $folder conversion_70c.sp]] [file exists [file join $folder conversion_70c_tight.sp]]
} -result {0 0 1 1 0}

test conversion-stops-again {a conversion that stops at both tolerances fails} -body {
    lassign [fake_conversion always] code output
    list $code [regexp {stopped early} $output]
} -result {1 1}

set ::env(PATH) $saved_path
unset -nocomplain ::env(SIGNOFF_HEADER) ::env(SIGNOFF_NETLIST)
array set ::env $saved_env
foreach folder [glob -nocomplain -directory [temporaryDirectory] retry_* conversion_*] {
    file delete -force $folder
}
cleanupTests
