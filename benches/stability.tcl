# KADRIX regulator stability bench
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts kadrix_measure.tcl]
source [file join $root scripts kadrix_sim.tcl]
set folder [kadrix::env_value SIGNOFF_DIR]
set vdd [kadrix::env_value SIGNOFF_VDD]
set temperature [kadrix::env_value SIGNOFF_TEMP]
fconfigure stdout -buffering line

# Size the ring holds to the process
# Reference ring periods in us for codes 0 to 7 at the corner's temperature
# (closed-loop ring run of this bench at each corner, CI run of commit
# 2703057). Each code is held for six periods and read over the last four,
# and the sensor ring is read over the whole run after its first two holds.
set process [kadrix::env_value SIGNOFF_PROCESS]
switch -- $process {
    ss { set periods {29.4 24.3 20.1 16.5 13.6 11.3 9.3 7.7} }
    ff { set periods {5.2 4.8 4.5 4.2 3.9 3.7 3.4 3.2} }
    default { set periods {13.8 12.2 10.7 9.4 8.2 7.2 6.2 5.5} }
}
set holds_per_period 6
set settle_periods 2

# Write benches/stability.sp into the run folder, with lines in place of
# its ring-load block
proc write_deck {root folder name loads} {
    set template [kadrix::read_text [file join $root benches stability.sp]]
    set pattern {(?n)^compose r_code values .*\n^compose c_code values .*\n^set rload_sen = .*\n^set cload_sen = .*\n^set loaded = 0$}
    if {[regsub $pattern $template [string map {\\ \\\\ & \\&} [join $loads "\n"]] body] != 1} {
        error "no ring-load block in benches/stability.sp"
    }
    set title_end [string first "\n" $body]
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle [string range $body 0 [expr {$title_end - 1}]]
    puts $handle ".include [kadrix::env_value SIGNOFF_HEADER]"
    puts $handle ".include [kadrix::env_value SIGNOFF_NETLIST]"
    puts -nonewline $handle [string range $body [expr {$title_end + 1}] end]
    close $handle
    return $deck
}

# Run a deck with one thread and its CPU time beside it, and return its log
# The old log is deleted first, so that a run that writes none cannot pass
# on its figures.
proc run_deck {deck name} {
    set log [file rootname $deck].log
    file delete -force $log
    puts "running $name"
    set status [catch {exec {*}[kadrix::timed_ngspice [list -b -o $log $deck] [file rootname $deck].cpu]} message]
    if {$status != 0} {
        puts "ngspice: $message"
    }
    return [kadrix::check_run $name $log $status]
}

# Find va at every code with the regulators unloaded
kadrix::prepare_run_folder $folder
set keep [list {compose r_code values 1e15 1e15 1e15 1e15 1e15 1e15 1e15 1e15}]
lappend keep {compose c_code values 1e-18 1e-18 1e-18 1e-18 1e-18 1e-18 1e-18 1e-18}
lappend keep {set rload_sen = 1e15} {set cload_sen = 1e-18} {set loaded = 0}
set text [run_deck [write_deck $root $folder stability_va $keep] stability_va]
set va_ref {}
set va_sen {}
for {set code 0} {$code < 8} {incr code} {
    if {![regexp -line "^va code $code: ref (\\S+) V, sen (\\S+) V\$" $text -> ref sen]
        || ![string is double -strict $ref] || ![string is double -strict $sen]} {
        error "no va at code $code in stability_va.log"
    }
    lappend va_ref $ref
    lappend va_sen $sen
}
set va_sen [lindex $va_sen 3]
puts "va at codes 0 to 7: [join $va_ref { }] V, sensor $va_sen V"

# Run both rings from those va, the reference stepped through every code
# Each ring carries its level shifter and clock buffer. va comes from an
# ideal source, since it is the quantity that the bench sets; run rises
# through 10 kOhm, and the start cell is not in this run. The run starts
# loose, since the loads need no better than 0.1 %, and runs again tight if
# it stops.
set windows {}
set wave_points {}
set time 0.0
foreach period $periods va $va_ref {
    set start $time
    set time [expr {$time + $holds_per_period * $period}]
    lappend windows [list [expr {($start + $settle_periods * $period) * 1e-6}] [expr {($time - 0.1) * 1e-6}]]
    lappend wave_points [format %.3fu $start] $va [format %.3fu [expr {$time - 0.1}]] $va
}
set stop_us [format %.3f $time]
set fixture [list \
    "Vdd vdd 0 $vdd" \
    "Ven en_source 0 $vdd" "Ren en_source en 10k" \
    "Vrun run_source 0 PWL(0 0 0.5u 0 0.6u $vdd)" "Rrun run_source run 10k" \
    "Vprobe_ref va_ref 0 PWL([join $wave_points { }])" \
    "Vprobe_sen va_sen 0 $va_sen" \
    "xring_ref va_ref 0 out_ref run kadrix_ring" \
    "xls_ref vdd 0 va_ref en out_ref ls_ref kadrix_ls" \
    "xbuf_ref clk_ref ls_ref vdd 0 sg13g2_buf_1" \
    "xring_sen va_sen 0 out_sen run kadrix_ring" \
    "xls_sen vdd 0 va_sen en out_sen ls_sen kadrix_ls" \
    "xbuf_sen clk_sen ls_sen vdd 0 sg13g2_buf_1"]
set signals {v(clk_ref) v(clk_sen) i(vprobe_ref) i(vprobe_sen)}
set waves [kadrix::run_transients $folder [list [list stability_rings $temperature [join $fixture "\n"] $stop_us $signals]]]
set wave [dict get $waves stability_rings]

# Read each code's averaged load, and the sensor's over the whole run
# ngspice gives a source's current into its positive node, so a ring that
# draws from va reads negative.
foreach ring {ref sen} {
    set drawn {}
    foreach value [dict get $wave i(vprobe_$ring)] {
        lappend drawn [expr {-$value}]
    }
    dict set wave iva_$ring $drawn
}
set r_code {}
set c_code {}
foreach va $va_ref window $windows code {0 1 2 3 4 5 6 7} {
    lassign $window from to
    set load [kadrix::averaged_ring_load $wave v(clk_ref) iva_ref $va $vdd $from $to]
    lappend r_code [format %.6g [dict get $load resistance]]
    lappend c_code [format %.6g [dict get $load capacitance]]
    puts [format "ring ref code %d: %.5f V, %.4g A, %.2f Hz, load %.4g Ohm, %.4g F" $code $va \
        [dict get $load current] [dict get $load frequency] [dict get $load resistance] [dict get $load capacitance]]
}
set load [kadrix::averaged_ring_load $wave v(clk_sen) iva_sen $va_sen $vdd [lindex $windows 2 0] [lindex $windows end 1]]
puts [format "ring sen: %.5f V, %.4g A, %.2f Hz, load %.4g Ohm, %.4g F" $va_sen \
    [dict get $load current] [dict get $load frequency] [dict get $load resistance] [dict get $load capacitance]]

# Load each regulator with its ring and read both loop gains
set loads [list "compose r_code values [join $r_code { }]" "compose c_code values [join $c_code { }]" \
    [format "set rload_sen = %.6g" [dict get $load resistance]] [format "set cload_sen = %.6g" [dict get $load capacitance]] \
    "set loaded = 1"]
set text [run_deck [write_deck $root $folder stability $loads] stability]

# Pass on the margins and the figures
set figures {pm_ref_deg pm_sen_deg ota_tail_ref_v pass_gate_ref_v ota_tail_sen_v pass_gate_sen_v tail_headroom_ref_mv tail_headroom_sen_mv}
foreach row [split $text "\n"] {
    if {[regexp {^(code |  ref: |stability: )} $row]} {
        puts $row
    }
}
foreach figure $figures {
    if {![regexp -line "^$figure = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        error "no $figure in [file join $folder stability.log]"
    }
    puts "$figure = $value"
}
