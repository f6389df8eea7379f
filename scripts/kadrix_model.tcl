# KADRIX chip model runs in Icarus

namespace eval kadrix {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Check a list of model points, each a temperature in C and a trim code
proc kadrix::check_model_points {points} {
    if {[llength $points] == 0} {
        error "no model points given"
    }
    set seen {}
    foreach point $points {
        if {[llength $point] != 2} {
            error "model point '$point' is not a temperature and a code"
        }
        lassign $point temperature code
        if {![string is double -strict $temperature]} {
            error "model point '$point' has temperature '$temperature', not a number"
        }
        if {![string is integer -strict $code] || $code < 0 || $code > 7} {
            error "model point '$point' has code '$code', not 0 to 7"
        }
        if {$point in $seen} {
            error "model point '$point' is given twice"
        }
        lappend seen $point
    }
}

# Run the model at each point and read both clocks
# The result maps each point {temperature code} to {f_ref f_sen}, both
# from whole clock periods. The model's own real outputs must agree with
# the clocks, so that a stalled or skipped edge shows.
proc kadrix::model_frequencies {params_path points folder} {
    variable root
    kadrix::check_model_points $points
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq {}} {
            error "$tool is not installed, the model runs in Icarus"
        }
    }
    file mkdir $folder
    set image [file join $folder kadrix_model_tb.vvp]
    set point_file [file join $folder kadrix_model_points.txt]
    set log [file join $folder kadrix_model.log]
    file delete -force $image $log

    # Compile the model and its testbench
    set sources [list [file join $root benches lib kadrix_model_tb.sv] [file join $root rtl kadrix_model.sv]]
    if {[catch {exec iverilog -g2012 -Wall -o $image -s kadrix_model_tb {*}$sources 2>@1} message]} {
        error "Icarus did not compile the model: $message"
    }
    if {![file exists $image]} {
        error "Icarus wrote no image at $image"
    }

    # Write the points and run them in one simulation
    set handle [open $point_file w]
    foreach point $points {
        puts $handle $point
    }
    close $handle
    set status [catch {exec vvp -n $image +kadrix_model_params=[file normalize $params_path] \
        +kadrix_model_points=[file normalize $point_file] 2>@1} output]
    set handle [open $log w]
    puts $handle $output
    close $handle
    if {[regexp -line {^(FATAL|ERROR|Error).*$} $output line]} {
        error "the model run failed with '$line', see $log"
    }
    if {$status != 0} {
        error "vvp exited with an error on the model run, see $log"
    }
    return [kadrix::parse_model_log $output $points $log]
}

# Read one line a point from the model run's output
proc kadrix::parse_model_log {output points log} {
    set number {[-+]?[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
    set lines [regexp -all -inline -line {^point .*$} $output]
    if {[llength $lines] != [llength $points]} {
        error "the model run printed [llength $lines] points, [llength $points] expected, see $log"
    }
    if {![regexp -line {^points ([0-9]+)$} $output -> count] || $count != [llength $points]} {
        error "the model run did not end with all [llength $points] points, see $log"
    }
    set result [dict create]
    foreach line $lines point $points {
        set pattern "^point ($number) (\[0-7\]) ($number) ($number) ($number) ($number)\$"
        if {![regexp $pattern $line -> temperature code f_ref f_sen port_ref port_sen]} {
            error "unparsed model line '$line', see $log"
        }
        lassign $point wanted_temperature wanted_code
        if {$code != $wanted_code || abs($temperature - $wanted_temperature) > 1e-6} {
            error "model line '$line' does not belong to point '$point', see $log"
        }
        foreach {clock port ring} [list $f_ref $port_ref ref $f_sen $port_sen sen] {
            if {$clock <= 0 || $port <= 0} {
                error "the model's $ring ring has no frequency at point '$point', see $log"
            }
            if {abs($clock / $port - 1.0) > 1e-6} {
                error "the model's clk_$ring runs at $clock Hz but f_$ring reads $port Hz at point '$point', see $log"
            }
        }
        dict set result $point [list $f_ref $f_sen]
    }
    return $result
}
