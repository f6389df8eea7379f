# KADRIX crossing table
# Reads the crossing and stability run folders that signoff sim leaves for
# benches/studies.toml and prints one reStructuredText row a corner: both
# reference frequencies, the sensor frequency, the ratio at code 0 and both
# phase margins. A corner whose clocks or margins are missing fails.
if {[llength $argv] < 3} {
    puts stderr "usage: tclsh scripts/crossing_table.tcl CROSSING_FOLDER STABILITY_FOLDER CORNER ..."
    exit 2
}
set corners [lassign $argv crossing stability]
source [file join [file dirname [file normalize [info script]]] kadrix_measure.tcl]

if {[catch {
    set rows {}
    foreach corner $corners {
        set clocks [kadrix::log_figures [file join $crossing $corner command.log] \
            {fref_code0_khz fref_code7_khz fsen_khz ratio_code0}]
        set margins [kadrix::log_figures [file join $stability $corner run.log] {pm_ref_deg pm_sen_deg}]
        lappend rows [list $corner {*}[dict values $clocks] {*}[dict values $margins]]
    }
} message]} {
    puts stderr $message
    exit 1
}

# Print the table; a margin under 45 deg is marked
set rule "========== ============ ============ =========== ========= ==================== ===================="
puts $rule
puts [format "%-10s %-12s %-12s %-11s %-9s %-20s %s" corner "f_ref code 0" "f_ref code 7" f_sen ratio pm_ref pm_sen]
puts $rule
set misses 0
foreach row $rows {
    lassign $row corner fref0 fref7 fsen ratio pm_ref pm_sen
    set marks {}
    foreach margin [list $pm_ref $pm_sen] {
        if {$margin < 45.0} {
            lappend marks [format "%.1f deg (under 45)" $margin]
            incr misses
        } else {
            lappend marks [format "%.1f deg" $margin]
        }
    }
    puts [format "%-10s %-12s %-12s %-11s %-9.5f %-20s %s" $corner [format "%.2f kHz" $fref0] \
        [format "%.2f kHz" $fref7] [format "%.2f kHz" $fsen] $ratio {*}$marks]
}
puts $rule
puts ""
puts "misses = $misses"
