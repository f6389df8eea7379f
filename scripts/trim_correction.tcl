# KADRIX second-order trim correction
set root [file normalize [file join [file dirname [info script]] ..]]
foreach script {kadrix_measure kadrix_model kadrix_trim} {
    source [file join $root scripts $script.tcl]
}
fconfigure stdout -buffering line
if {$argc != 2} {
    puts stderr "usage: tclsh scripts/trim_correction.tcl PARAMETERS OUTPUT"
    exit 2
}
lassign $argv params_path output
if {![file readable $params_path]} {
    puts stderr "trim-correction: no parameter set at $params_path"
    exit 1
}
set folder [file join $root build trim_correction]

# Keep the code that the trim keeps on the typical model
set points {}
foreach temperature {0 70} {
    for {set code 0} {$code < 8} {incr code} {
        lappend points [list $temperature $code]
    }
}
puts "trim-correction: reading the model at every code at 0 and 70 C"
set insertions [kadrix::model_frequencies $params_path $points [file join $folder insertions]]
foreach temperature {0 70} {
    set readings($temperature) [dict create]
    for {set code 0} {$code < 8} {incr code} {
        dict set readings($temperature) $code [lindex [dict get $insertions [list $temperature $code]] 0]
    }
}
set kept [kadrix::pick_code $readings(0) $readings(70)]
puts "trim-correction: kept code $kept"

# Fit c2 to the ratio over 0 to 70 C in 1 C steps
set points {}
for {set temperature 0} {$temperature <= 70} {incr temperature} {
    lappend points [list $temperature $kept]
}
set range [kadrix::model_frequencies $params_path $points [file join $folder range]]
set ratios {}
foreach point $points {
    lassign [dict get $range $point] f_ref f_sen
    lappend ratios [list [lindex $point 0] [expr {$f_sen / $f_ref}]]
}
set c2 [kadrix::trim::fit_correction $ratios 0 70]
puts [format "trim-correction: c2 = %.6e per C" $c2]
kadrix::trim::write_correction $c2 $output \
    "make trim-correction (scripts/trim_correction.tcl) at code $kept of $params_path,"
puts "trim-correction: wrote $output"
