# KADRIX temperature error bench
set root [file normalize [file join [file dirname [info script]] ..]]
foreach script {kadrix_measure kadrix_sim kadrix_fit kadrix_blocks kadrix_model kadrix_error} {
    source [file join $root scripts $script.tcl]
}
set folder [kadrix::env_value SIGNOFF_DIR]
set corner [kadrix::env_value SIGNOFF_CORNER]
fconfigure stdout -buffering line

# Trim and rate at an Ncount of 1024, with every ratio code one count off
# either way, over 0 to 70 C in 5 C steps
set ncount 1024
set insertions {0 70}
set rating {0 5 10 15 20 25 30 35 40 45 50 55 60 65 70}
set counts {-1 0 1}

# Name the sample
set sample nominal
if {[info exists ::env(SIGNOFF_SEED)] && $::env(SIGNOFF_SEED) ne ""} {
    set sample seed$::env(SIGNOFF_SEED)
}
puts "error bench at $corner, $sample, from block runs of this sample"

# Fit the model to this sample's blocks
# The lean plan reads each ring at 0 and 70 C alone, so the rings' slope
# factor and temperature exponent come from the nominal set of the corner.
set base [kadrix::read_params [file join $root rtl params kadrix_model_$corner.txt]]
set readings [kadrix::block_runs [file join $folder blocks] lean $base]
set params [kadrix::fit_model $readings ${corner}_$sample $base]
set params_path [file join $folder kadrix_model_${corner}_$sample.txt]
kadrix::write_params $params $params_path "benches/error.tcl from the block runs of $sample at $corner"

# Read the model at every code at both insertions
set points {}
foreach temperature $insertions {
    for {set code 0} {$code < 8} {incr code} {
        lappend points [list $temperature $code]
    }
}
set model [kadrix::model_frequencies $params_path $points [file join $folder model_insertions]]

# Keep the code that the trim keeps
set kept [dict get [kadrix::trim::compute [kadrix::tester_readings $model $insertions $ncount {0 0}] $ncount] code]
puts "kept_code = $kept"

# Read the model across the range at the kept code
set points {}
foreach temperature $rating {
    lappend points [list $temperature $kept]
}
set range [kadrix::model_frequencies $params_path $points [file join $folder model_range]]

# Take the worst error over every count shift of the trim and the reading
set result [kadrix::rated_error $model $range $insertions $ncount $counts]
set worst [dict get $result worst]
set worst_at [dict get $result worst_at]
set exact [dict get $result exact]

# Print the figures
lassign $worst_at temperature cold hot count
puts [format "worst at %s C: %+.3f C, with %+d and %+d counts at the insertions and %+d on the reading" \
    $temperature $worst $cold $hot $count]
puts [format "exact_error_c = %.4f" $exact]
puts [format "temp_error_c = %.4f" [expr {abs($worst)}]]
