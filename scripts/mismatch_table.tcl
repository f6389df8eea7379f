# KADRIX mismatch table
# Reads the trim and sensitivity run folders that
# "signoff sim signoff/kadrix.toml trim sensitivity --samples N" leaves, and
# prints one row a sample: the kept code of each bench, fref_drift and the
# ratio sensitivity, with the checks of the mismatch runs. A trim sample whose
# sensitivity run is missing is printed with "not run" and counted. The kept code must
# leave one code to spare at each end (1 to 6), fref_drift must stay at or
# under 5 % and the sensitivity at or over 0.3 %/K.
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/mismatch_table.tcl SPEC_FOLDER CORNER"
    exit 2
}
lassign $argv spec corner
source [file join [file dirname [file normalize [info script]]] kadrix_measure.tcl]

# Name each sample folder of one bench by its sample number, 0 for nominal
proc sample_folders {spec bench corner} {
    set folders [dict create]
    foreach folder [glob -nocomplain -type d -directory [file join $spec $bench] ${corner}*] {
        set name [file tail $folder]
        if {$name eq $corner} {
            dict set folders 0 $folder
        } elseif {[regexp "^${corner}_sample_(\\d+)\$" $name -> number]} {
            dict set folders $number $folder
        }
    }
    return $folders
}

if {[catch {
    set trim [sample_folders $spec trim $corner]
    set sensitivity [sample_folders $spec sensitivity $corner]
    if {[dict size $trim] == 0} {
        error "no trim runs at $corner under $spec"
    }
    foreach number [dict keys $sensitivity] {
        if {![dict exists $trim $number]} {
            error "sensitivity sample $number has no trim run at $corner"
        }
    }
    set rows {}
    foreach number [lsort -integer [dict keys $trim]] {
        set t [kadrix::log_figures [file join [dict get $trim $number] command.log] {trim_code fref_drift_pct}]
        if {[dict exists $sensitivity $number]} {
            set s [kadrix::log_figures [file join [dict get $sensitivity $number] command.log] {trim_code ratio_tc_pct}]
            set sensitivity_figures [list [dict get $s trim_code] [dict get $s ratio_tc_pct]]
        } else {
            set sensitivity_figures {}
        }
        lappend rows [list $number [dict get $t trim_code] [dict get $t fref_drift_pct] {*}$sensitivity_figures]
    }
} message]} {
    puts stderr $message
    exit 1
}

# Print the table as reStructuredText, then each count
set rule "======= ========= ============== ========= ============== ======"
set misses 0
puts $rule
puts [format "%-7s %-9s %-14s %-9s %-14s %s" sample "trim code" "fref_drift" "sens code" "sensitivity" result]
puts $rule
set unpaired 0
foreach row $rows {
    lassign $row number code drift sens_code slope
    set faults {}
    set kept_codes [list trim $code]
    if {$sens_code ne ""} {
        lappend kept_codes sensitivity $sens_code
    }
    foreach {bench kept} $kept_codes {
        if {$kept < 1 || $kept > 6} {
            lappend faults "$bench code $kept leaves no spare code"
        }
    }
    if {$drift > 5.0} {
        lappend faults "fref_drift over 5 %"
    }
    if {$sens_code ne "" && $slope < 0.3} {
        lappend faults "sensitivity under 0.3 %/K"
    }
    set label [expr {$number == 0 ? "nominal" : $number}]
    set result [expr {[llength $faults] == 0 ? "ok" : "miss: [join $faults {, }]"}]
    if {[llength $faults] > 0} {
        incr misses
    }
    if {$sens_code eq ""} {
        incr unpaired
        set sens_code "-"
        set slope_text "not run"
        if {[llength $faults] == 0} {
            set result "ok so far"
        }
    } else {
        set slope_text [format "%.4f %%/K" $slope]
    }
    puts [format "%-7s %-9d %-14s %-9s %-14s %s" $label $code [format "%.4f %%" $drift] \
        $sens_code $slope_text $result]
}
puts $rule
puts ""
puts "samples = [llength $rows]"
puts ""
puts "without a sensitivity run = $unpaired"
puts ""
puts "misses = $misses"
