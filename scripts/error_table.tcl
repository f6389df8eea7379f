# KADRIX temperature error table
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/error_table.tcl SPEC_FOLDER CORNER"
    exit 2
}
lassign $argv spec corner
source [file join [file dirname [file normalize [info script]]] kadrix_measure.tcl]
source [file join [file dirname [file normalize [info script]]] kadrix_sim.tcl]

# Read each sample's figures, and keep a run without them as failed
# A log that holds a figure which is not a number stops the table.
set limit 2.5
set rows {}
set failed 0
if {[catch {
    set folders [glob -nocomplain -type d -directory [file join $spec error] ${corner}_sample_*]
    if {[llength $folders] == 0} {
        error "no error runs at $corner under $spec"
    }
    foreach folder $folders {
        if {![regexp "^${corner}_sample_(\\d+)\$" [file tail $folder] -> number]} {
            continue
        }
        set log [file join $folder command.log]
        if {![file readable $log]} {
            error "no log at $log"
        }
        set text [kadrix::read_text $log]
        foreach name {kept_code exact_error_c temp_error_c} {
            if {[regexp -line "^$name = (.*)\$" $text -> value] && ![string is double -strict $value]} {
                error "$name '$value' in $log is not a number"
            }
        }
        if {[catch {kadrix::log_figures $log {kept_code exact_error_c temp_error_c}} figures]} {
            lappend rows [list $number {} {} {}]
            incr failed
        } else {
            lappend rows [list $number [dict get $figures kept_code] [dict get $figures exact_error_c] [dict get $figures temp_error_c]]
        }
    }
} message]} {
    puts stderr $message
    exit 1
}

# Print one row a sample, then the spread
set rule "======= ========= ============== ============== ======"
puts $rule
puts [format "%-7s %-9s %-14s %-14s %s" sample "kept code" "exact (C)" "worst (C)" result]
puts $rule
set misses 0
set worst_of_all 0.0
set sum 0.0
set counted 0
set codes [dict create]
foreach row [lsort -integer -index 0 $rows] {
    lassign $row number code exact worst
    if {$code eq ""} {
        puts [format "%-7s %-9s %-14s %-14s %s" $number - - - "failed, no figures in its log"]
        continue
    }
    dict incr codes $code
    set result ok
    if {$worst > $limit} {
        set result "miss"
        incr misses
    }
    set worst_of_all [expr {max($worst_of_all, $worst)}]
    set sum [expr {$sum + $worst}]
    incr counted
    puts [format "%-7s %-9d %-14.3f %-14.3f %s" $number $code $exact $worst $result]
}
puts $rule
puts ""
puts "samples = [llength $rows]"
puts ""
puts "failed runs = $failed"
puts ""
puts "misses over $limit C = $misses"
if {$counted > 0} {
    puts ""
    puts [format "largest worst error = %.3f C, mean %.3f C" $worst_of_all [expr {$sum / $counted}]]
    puts ""
    puts "kept codes = [join [lmap code [lsort -integer [dict keys $codes]] {format "%d (%d)" $code [dict get $codes $code]}] {, }]"
}
