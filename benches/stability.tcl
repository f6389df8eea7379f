# KADRIX regulator stability bench
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts kadrix_sim.tcl]
set folder [kadrix::env_value SIGNOFF_DIR]
fconfigure stdout -buffering line

# Fit the code holds to the process
# benches/stability.sp holds the ss schedule, which serves every corner as a
# deck of its own. Here each hold is 60 us plus 3.3 ring periods of this
# process, with code 0 from the release (ring run of the deck at each corner,
# CI run of commit 2703057): release at 155 and 106 us, and periods of 13.8,
# 12.2, 10.7, 9.4, 8.2, 7.2, 6.2 and 5.5 us at tt and 5.2, 4.8, 4.5, 4.2,
# 3.9, 3.7, 3.4 and 3.2 us at ff for codes 0 to 7.
set process [kadrix::env_value SIGNOFF_PROCESS]
switch -- $process {
    ss { set schedule {350 490 620 735 840 940 1035 1125} }
    ff { set schedule {190 270 350 425 500 575 650 725} }
    default { set schedule {265 370 470 565 655 740 825 905} }
}
set names {start1 start2 start3 start4 start5 start6 start7 run_end}
set line ".param"
foreach name $names time $schedule {
    append line " $name=${time}u"
}

# Write the deck: its title, the models and cells, then the bench itself
set template [kadrix::read_text [file join $root benches stability.sp]]
set pattern {(?n)^\.param start1=\S+ start2=\S+ start3=\S+ start4=\S+ start5=\S+ start6=\S+ start7=\S+ run_end=\S+$}
if {[regsub $pattern $template $line body] != 1} {
    error "no code schedule line in benches/stability.sp"
}
set title_end [string first "\n" $body]
kadrix::prepare_run_folder $folder
set deck [file join $folder stability.sp]
set log [file join $folder stability.log]
set handle [open $deck w]
puts $handle [string range $body 0 [expr {$title_end - 1}]]
puts $handle ".include [kadrix::env_value SIGNOFF_HEADER]"
puts $handle ".include [kadrix::env_value SIGNOFF_NETLIST]"
puts -nonewline $handle [string range $body [expr {$title_end + 1}] end]
close $handle
puts "code schedule at $process: [join $schedule { }] us"

# Run it with one thread and its CPU time beside it
# Delete the old log first, so that a run that writes none cannot pass on
# its figures.
file delete -force $log
set status [catch {exec {*}[kadrix::timed_ngspice [list -b -o $log $deck] [file rootname $deck].cpu]} message]
if {$status != 0} {
    puts "ngspice: $message"
}
set text [kadrix::check_run stability $log $status]

# Pass on the ring loads, the margins and the figures
set figures {pm_ref_deg pm_sen_deg ota_tail_ref_v pass_gate_ref_v ota_tail_sen_v pass_gate_sen_v tail_headroom_ref_mv tail_headroom_sen_mv}
foreach row [split $text "\n"] {
    if {[regexp {^(ring |code |  ref: |stability: )} $row]} {
        puts $row
    }
}
foreach figure $figures {
    if {![regexp -line "^$figure = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "no $figure in $log"
    }
    puts "$figure = $value"
}
