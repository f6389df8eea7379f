# KADRIX ngspice runner for command benches

namespace eval kadrix {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Read the logic's warm-up in reference periods from its source
proc kadrix::warmup_periods {} {
    variable root
    set source [file join $root rtl kadrix_ctrl.sv]
    if {![regexp {parameter\s+int\s+WARMUP\s*=\s*(\d+)} [kadrix::read_text $source] -> periods]} {
        error "no WARMUP parameter in $source"
    }
    return $periods
}

# Read a required environment variable
proc kadrix::env_value {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set, run this through signoff"
    }
    return $::env($name)
}

# Prepare the run folder with the kit's ngspice start-up file
proc kadrix::prepare_run_folder {folder} {
    file mkdir $folder
    set kit [file join [kadrix::env_value PDK_ROOT] ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file readable $kit]} {
        error "no ngspice start-up file at $kit"
    }
    set handle [open [file join $folder .spiceinit] w]
    puts $handle [string trimright [kadrix::read_text $kit]]
    puts $handle "set num_threads=1"
    close $handle
}

proc kadrix::read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Lines that bring in models, leaf cells and the core above them
# Where the configuration lists kadrix_core, signoff's netlist holds it as
# extracted from the layout; otherwise the project's hierarchy of schematic
# leaves stands in.
proc kadrix::deck_includes {} {
    set lines [list \
        ".include [kadrix::env_value SIGNOFF_HEADER]" \
        ".include [kadrix::env_value SIGNOFF_NETLIST]" \
        ".include [file join [kadrix::env_value PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"]
    set core [kadrix::core_source]
    if {$core ne "netlist"} {
        lappend lines ".include $core"
    }
    return [join $lines "\n"]
}

# Name where kadrix_core comes from: "netlist" or the project's hierarchy
proc kadrix::core_source {} {
    variable root
    if {[kadrix::defines_subckt [kadrix::env_value SIGNOFF_NETLIST] kadrix_core]} {
        return netlist
    }
    return [file join $root spice kadrix_core.spice]
}

# Tell whether a SPICE file defines a subcircuit of this name
proc kadrix::defines_subckt {path name} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set pattern "^\\s*\\.subckt\\s+[string tolower $name](\\s|\$)"
    return [regexp -line -- $pattern [string tolower [kadrix::read_text $path]]]
}

# Options of the whole-circuit transients
# KLU gave the same time points as Sparse 1.3 on these decks for a third less
# CPU on the extracted core. The stability deck keeps Sparse 1.3, whose source
# stepping finds the operating points that KLU did not. A reltol of 1e-3 in
# place of the configuration's 1e-4 halves the time points on the extracted
# core and moved f_ref by 0.09 % at tt, 0.02 % at ss and 0.14 % at ff
# (fixed-code decks at 35 C). It stops more often, so loose decks also hold
# the step to 0.1 us, and a deck that stops early all the same runs again
# with the configuration's tolerances ("tight"). The full code search, which
# takes code 0, starts tight: at 1e-3 the ss and ff searches stopped during
# code 0. So do the settle bench's decks at ss.
proc kadrix::transient_options {{tolerance loose}} {
    switch -- $tolerance {
        loose { return ".options klu reltol=1e-3" }
        tight { return ".options klu" }
        default { error "tolerance '$tolerance' is neither loose nor tight" }
    }
}

# Largest time step of a transient at each tolerance
proc kadrix::max_step {{tolerance loose}} {
    switch -- $tolerance {
        loose { return 0.1u }
        tight { return 0.5u }
        default { error "tolerance '$tolerance' is neither loose nor tight" }
    }
}

# Tell whether an ngspice log ends in a step-size stop
proc kadrix::stopped_early {log} {
    if {![file readable $log]} {
        return 0
    }
    return [regexp -nocase {timestep too small} [kadrix::read_text $log]]
}

# Supply, bias current and enable for the macro
# Supplies ramp up in 2 us from a start at zero (uic), because an operating
# point leaves the rings and level shifters metastable. The bench current
# comes from a sink with 10 GOhm and 100 fF across it, and logic inputs reach
# the macro through 10 kOhm with 100 ns edges. en_wave is the PWL of en.
proc kadrix::analog_fixture {vdd en_wave trim_source} {
    if {[string is double -strict $en_wave]} {
        set en_wave [kadrix::en_rise $vdd $en_wave]
    }
    set lines [list \
        "Vdd vdd 0 PWL(0 0 2u $vdd)" \
        "Vddd vddd 0 PWL(0 0 2u $vdd)" \
        "Ibias ibias 0 5n" \
        "Rbias ibias 0 10G" \
        "Cbias ibias 0 100f" \
        "Ven en_source 0 $en_wave" \
        "Ren en_source en 10k"]
    lappend lines {*}$trim_source
    lappend lines [kadrix::macro_lines]
    return [join $lines "\n"]
}

# en rising once, after the supply ramp
proc kadrix::en_rise {vdd at_us} {
    return "PWL(0 0 ${at_us}u 0 [expr {$at_us + 0.1}]u $vdd)"
}

# en rising, then low for width_us from low_us
proc kadrix::en_pulse {vdd at_us low_us width_us} {
    if {$low_us <= $at_us + 0.1 || $width_us <= 0.1} {
        error "en pulse at $low_us us for $width_us us does not follow its rise at $at_us us"
    }
    set back [expr {$low_us + $width_us}]
    return "PWL(0 0 ${at_us}u 0 [expr {$at_us + 0.1}]u $vdd ${low_us}u $vdd [expr {$low_us + 0.1}]u 0 ${back}u 0 [expr {$back + 0.1}]u $vdd)"
}

# en tied high, so that it rises with the supply ramp
proc kadrix::en_with_supply {vdd} {
    return "PWL(0 0 2u $vdd)"
}

# kadrix_analog expanded at top level
# The rings need no kick, because the start cell holds them static until va
# has risen and then releases them from a defined state.
proc kadrix::macro_lines {} {
    variable root
    set lines [list \
        "Vss vss 0 0" \
        "xcore vdd vss en ibias trim0 trim1 trim2 osc_ref osc_sen va_ref va_sen kadrix_core" \
        ".include [file join $root spice kadrix_analog_blocks.inc]"]
    return [join $lines "\n"]
}

# Trim inputs held at one code
proc kadrix::trim_fixed {vdd code} {
    set lines {}
    for {set bit 0} {$bit < 3} {incr bit} {
        set level [expr {(($code >> $bit) & 1) ? $vdd : 0}]
        lappend lines "Vtrim$bit trim${bit}_source 0 $level" "Rtrim$bit trim${bit}_source trim$bit 10k"
    }
    return $lines
}

# Trim inputs stepped through codes, each held for hold_us after first_us
proc kadrix::trim_stepped {vdd codes first_us hold_us} {
    set lines {}
    for {set bit 0} {$bit < 3} {incr bit} {
        set points [list 0 [expr {(([lindex $codes 0] >> $bit) & 1) ? $vdd : 0}]]
        set time $first_us
        foreach code [lrange $codes 1 end] {
            set previous [lindex $points end]
            set level [expr {(($code >> $bit) & 1) ? $vdd : 0}]
            lappend points ${time}u $previous [format %.3fu [expr {$time + 0.1}]] $level
            set time [expr {$time + $hold_us}]
        }
        lappend lines "Vtrim$bit trim${bit}_source 0 PWL([join $points { }])" "Rtrim$bit trim${bit}_source trim$bit 10k"
    }
    return $lines
}

# Write one transient deck and return the paths of its deck, data and log
proc kadrix::write_transient {folder name temperature fixture stop_us signals {tolerance loose}} {
    set deck [file join $folder $name.sp]
    set data [file join $folder $name.txt]
    set log [file join $folder $name.log]
    file delete -force $data $log
    set handle [open $deck w]
    puts $handle "* KADRIX $name at $temperature C"
    puts $handle [kadrix::deck_includes]
    puts $handle ".temp $temperature"
    puts $handle [kadrix::transient_options $tolerance]
    puts $handle $fixture
    puts $handle ".control"
    puts $handle "set wr_singlescale"
    puts $handle "set wr_vecnames"
    puts $handle "option numdgt=9"
    puts $handle "save [join $signals { }]"
    puts $handle "tran 0.1u ${stop_us}u 0 [kadrix::max_step $tolerance] uic"
    puts $handle "wrdata $data [join $signals { }]"
    puts $handle ".endc"
    puts $handle ".end"
    close $handle
    return [list $deck $data $log]
}

# Command that runs ngspice and writes its CPU time to cpu_file
# bash's time keyword writes "cpu_seconds USER SYSTEM" for the child alone,
# and the command keeps ngspice's exit status.
proc kadrix::timed_ngspice {arguments cpu_file} {
    file delete -force $cpu_file
    set script {TIMEFORMAT='cpu_seconds %3U %3S'; { time ngspice "$@" 2>&1 ; } 2> "$0"}
    return [list bash -c $script $cpu_file {*}$arguments]
}

# Check an ngspice run by its exit status and log, and return the log
proc kadrix::check_run {name log status} {
    if {$status != 0} {
        error "ngspice exited with an error on $name, see $log"
    }
    set text [kadrix::read_text $log]
    if {[regexp -line -nocase {^error.*$} $text line]} {
        error "ngspice reported '$line' on $name, see $log"
    }
    if {[regexp -nocase {timestep too small|simulation interrupted|aborted} $text]} {
        error "ngspice stopped early on $name, see $log"
    }
    return $text
}

# Check an ngspice log and read its waveform
proc kadrix::collect {name deck data log status} {
    kadrix::check_run $name $log $status
    return [kadrix::read_wrdata $data]
}

# Run several transients side by side, one ngspice thread each
# Each job is {name temperature fixture stop_us signals}. The result maps
# each name to its waveform dictionary. Loose jobs that stop with "timestep
# too small" start again at once as NAME_tight with the configuration's
# tolerances, while the others run on.
proc kadrix::run_transients {folder jobs {tolerance loose}} {
    variable running 0
    variable results [dict create]
    kadrix::prepare_run_folder $folder
    foreach job $jobs {
        kadrix::start_job $folder $job $tolerance
    }
    while {$running > 0} {
        vwait kadrix::running
    }
    set waves [dict create]
    set failures {}
    foreach job $jobs {
        lassign [dict get $results [lindex $job 0]] status value
        if {$status eq "ok"} {
            dict set waves [lindex $job 0] $value
        } else {
            lappend failures $value
        }
    }
    if {[llength $failures] > 0} {
        error [join $failures "\n"]
    }
    return $waves
}

# Write one job's deck and start ngspice on it in the background
# A tight run writes its files as NAME_tight.
proc kadrix::start_job {folder job tolerance} {
    variable running
    lassign $job name temperature fixture stop_us signals
    set file_name [expr {$tolerance eq "tight" ? "${name}_tight" : $name}]
    lassign [kadrix::write_transient $folder $file_name $temperature $fixture $stop_us $signals $tolerance] deck data log
    puts "running $file_name at $temperature C, ${stop_us} us"
    set channel [open |[kadrix::timed_ngspice [list -b -o $log $deck] [file rootname $deck].cpu] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list kadrix::end_job $channel $folder $job $tolerance $deck $data $log]
    incr running
}

# Collect a job when its ngspice ends, or start it again tight
proc kadrix::end_job {channel folder job tolerance deck data log} {
    variable running
    variable results
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set name [lindex $job 0]
    if {![catch {kadrix::collect $name $deck $data $log $status} wave]} {
        dict set results $name [list ok $wave]
    } elseif {$tolerance eq "loose" && [kadrix::stopped_early $log]} {
        puts "rerunning $name with the configuration's tolerances: $wave"
        if {[catch {kadrix::start_job $folder $job tight} message]} {
            dict set results $name [list failed $message]
        }
    } else {
        dict set results $name [list failed $wave]
    }
    incr running -1
}

# Run one transient and return its waveform dictionary
proc kadrix::run_transient {folder name temperature fixture stop_us signals} {
    set waves [kadrix::run_transients $folder [list [list $name $temperature $fixture $stop_us $signals]]]
    return [dict get $waves $name]
}

# Frequency of a clock inside a window, from its rising edges at half supply
proc kadrix::clock_frequency {wave signal vdd from_us to_us {minimum_periods 4}} {
    set edges [kadrix::rising_edges [dict get $wave time] [dict get $wave $signal] [expr {$vdd / 2.0}]]
    set edges [kadrix::edges_between $edges [expr {$from_us * 1e-6}] [expr {$to_us * 1e-6}]]
    return [kadrix::frequency $edges $minimum_periods]
}
