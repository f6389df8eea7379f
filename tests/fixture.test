# Bench fixture tests
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts kadrix_sim.tcl]

# Pull the level of one PWL source at a time in microseconds
proc level_at {lines bit time_us} {
    foreach line $lines {
        if {[regexp "^Vtrim$bit \\S+ 0 PWL\\((.*)\\)\$" $line -> points]} {
            set level 0
            foreach {time value} $points {
                if {[string map {u {}} $time] <= $time_us} {
                    set level $value
                }
            }
            return $level
        }
    }
    error "no source for bit $bit"
}

test fixed-code-bits {code 5 drives bits 0 and 2 high, bit 1 low} -body {
    set lines [kadrix::trim_fixed 1.2 5]
    list [lindex $lines 0] [lindex $lines 2] [lindex $lines 4]
} -result {{Vtrim0 trim0_source 0 1.2} {Vtrim1 trim1_source 0 0} {Vtrim2 trim2_source 0 1.2}}

test stepped-codes {each hold carries its own code, least significant bit first} -body {
    set lines [kadrix::trim_stepped 1.2 {0 1 2 3 4 5 6 7} 400 150]
    set codes {}
    foreach time_us {300 450 600 750 900 1050 1200 1350} {
        set code 0
        for {set bit 0} {$bit < 3} {incr bit} {
            if {[level_at $lines $bit $time_us] > 0.6} {
                incr code [expr {1 << $bit}]
            }
        }
        lappend codes $code
    }
    set codes
} -result {0 1 2 3 4 5 6 7}

# Pull the level of a PWL at a time in microseconds
proc pwl_at {wave time_us} {
    regexp {^PWL\((.*)\)$} $wave -> points
    set level 0
    foreach {time value} $points {
        if {[string map {u {}} $time] <= $time_us} {
            set level $value
        }
    }
    return $level
}

test en-pulse {en rises, falls for its width, and rises again} -body {
    set wave [kadrix::en_pulse 1.1 10 400 5]
    list [pwl_at $wave 9] [pwl_at $wave 11] [pwl_at $wave 399] [pwl_at $wave 401] [pwl_at $wave 404.9] [pwl_at $wave 406]
} -result {0 1.1 1.1 0 0 1.1}

test en-pulse-order {a pulse before the rise fails} -body {
    kadrix::en_pulse 1.1 10 5 5
} -returnCodes error -match glob -result {*does not follow its rise*}

test en-with-supply {en tied high follows the 2 us supply ramp} -body {
    kadrix::en_with_supply 1.2
} -result {PWL(0 0 2u 1.2)}

test fixture-en-delay {a number for en gives one rise at that time} -body {
    regexp -line {^Ven en_source 0 PWL\(0 0 10u 0 10.1u 1.2\)$} [kadrix::analog_fixture 1.2 10 {}]
} -result 1

test env-missing {a bench outside signoff fails at once} -body {
    unset -nocomplain ::env(SIGNOFF_KADRIX_NOKIT)
    kadrix::env_value SIGNOFF_KADRIX_NOKIT
} -returnCodes error -match glob -result {*is not set*}

# Netlists with and without the core
set cases [file join [file dirname [file normalize [info script]]] cases]

test core-in-netlist {a netlist that defines kadrix_core supplies it} -body {
    set ::env(SIGNOFF_NETLIST) [file join $cases netlist_core.spice]
    kadrix::core_source
} -result netlist

test core-from-project {leaves alone bring in the project's core, whose name a longer subcircuit, a comment and an instance do not match} -body {
    set ::env(SIGNOFF_NETLIST) [file join $cases netlist_leaves.spice]
    file tail [kadrix::core_source]
} -result kadrix_core.spice

test core-netlist-missing {a missing netlist fails} -body {
    set ::env(SIGNOFF_NETLIST) [file join $cases netlist_nokit.spice]
    kadrix::core_source
} -returnCodes error -match glob -result {no netlist at *}

test core-include-once {the includes name the core once or not at all} -body {
    set saved [array get ::env PDK_ROOT]
    set ::env(SIGNOFF_HEADER) header.spice
    set ::env(PDK_ROOT) /nokit
    set counts {}
    foreach name {netlist_core.spice netlist_leaves.spice} {
        set ::env(SIGNOFF_NETLIST) [file join $cases $name]
        lappend counts [regexp -all {kadrix_core\.spice} [kadrix::deck_includes]]
    }
    set counts
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_NETLIST) ::env(SIGNOFF_HEADER) ::env(PDK_ROOT)
    array set ::env $saved
} -result {0 1}

cleanupTests
