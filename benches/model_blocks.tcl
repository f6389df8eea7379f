# KADRIX model block runs and fit
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts kadrix_measure.tcl]
source [file join $root scripts kadrix_sim.tcl]
source [file join $root scripts kadrix_fit.tcl]
source [file join $root scripts kadrix_blocks.tcl]
fconfigure stdout -buffering line

set folder [kadrix::env_value SIGNOFF_DIR]
set corner [kadrix::env_value SIGNOFF_CORNER]

# Pick the plan and its base
# KADRIX_PLAN=lean runs the lean plan, which also needs KADRIX_BASE, the path
# of a parameter set from a nominal full fit at the same corner, for example
#   KADRIX_PLAN=lean KADRIX_BASE=$PWD/rtl/params/kadrix_model_tt.txt \
#     signoff sim benches/studies.toml model_blocks --samples 2 --corner tt
# Without KADRIX_PLAN the full plan runs.
set plan full
if {[info exists env(KADRIX_PLAN)] && $env(KADRIX_PLAN) ne ""} {
    set plan $env(KADRIX_PLAN)
}
set base {}
if {$plan eq "lean"} {
    if {![info exists env(KADRIX_BASE)] || $env(KADRIX_BASE) eq ""} {
        error "the lean plan needs KADRIX_BASE, the parameter file of the nominal full fit"
    }
    set base [kadrix::read_params $env(KADRIX_BASE)]
    puts "plan lean, base $env(KADRIX_BASE) (corner [dict get $base corner])"
} elseif {$plan eq "full"} {
    puts "plan full"
} else {
    error "KADRIX_PLAN is '$plan', neither full nor lean"
}

# Run the blocks and fit them
set readings [kadrix::block_runs $folder $plan $base]
set params [kadrix::fit_model $readings $corner $base]
set path [kadrix::write_params $params [file join $folder kadrix_model_$corner.txt] \
    "benches/model_blocks.tcl (signoff sim benches/studies.toml model_blocks, $plan plan)"]
puts "parameters written to $path"

# Print the readings
puts "operating points: temperature, code, vb, va_ref/vb, va_sen/vb"
foreach point [dict get $readings dc] {
    lassign $point temperature code vb va_ref va_sen
    puts [format "  %5.1f C  code %d  %.6f V  %.6f  %.6f" $temperature $code $vb [expr {$va_ref / $vb}] [expr {$va_sen / $vb}]]
}
puts "ring runs: use, ring, temperature, va, frequency, mean va current, charge per volt, model error"
foreach use {ring held_out} {
    foreach ring {ref sen} {
        if {![dict exists $readings $use $ring]} {
            continue
        }
        foreach point [dict get $readings $use $ring] {
            lassign $point temperature va frequency current
            set error_pct [expr {100.0 * ([kadrix::model_frequency $params $ring $va $temperature] / $frequency - 1.0)}]
            puts [format "  %-8s %s  %5.1f C  %.5f V  %.4f kHz  %.4f nA  %.1f fF  %+.4f %%" \
                [expr {$use eq "ring" ? "fit" : "held-out"}] $ring $temperature $va [expr {$frequency / 1e3}] \
                [expr {$current * 1e9}] [expr {1e15 * $current / ($frequency * $va)}] $error_pct]
        }
    }
}

# Print the parameters
dict for {name value} $params {
    puts "$name $value"
}

# Print the residuals
set residuals [kadrix::fit_residuals $readings $params]
dict for {name worst} $residuals {
    lassign $worst error_pct temperature where
    puts [format "residual %-12s %+.4f %% at %s C %s" $name $error_pct $temperature $where]
}
if {[dict exists $readings repeat]} {
    lassign [dict get $readings repeat] name first second
    set agreement [expr {100.0 * ($second / $first - 1.0)}]
    puts [format "repeat of the reference ring of %s in a deck without the sensor ring: %.6f kHz against %.6f kHz (%+.5f %%)" \
        $name [expr {$second / 1e3}] [expr {$first / 1e3}] $agreement]
    puts [format "model_repeat_pct = %.5f" [expr {abs($agreement)}]]
}

# Print the CPU of each deck
set total 0.0
dict for {name seconds} [dict get $readings cpu] {
    puts [format "cpu %-36s %7.1f s" $name $seconds]
    set total [expr {$total + $seconds}]
}
puts [format "model_blocks_cpu_s = %.1f" $total]

# Hold the full fit to its limits
# The lean fit has exactly as many points as free terms, so it has no residual to judge.
if {$plan eq "full"} {
    set worst_ring [expr {max(abs([lindex [dict get $residuals ref_ring] 0]), abs([lindex [dict get $residuals sen_ring] 0]))}]
    puts [format "model_ring_residual_pct = %.4f" $worst_ring]
    set worst_held 0.0
    foreach name {ref_held_out sen_held_out} {
        if {![dict exists $residuals $name]} {
            error "no held-out run of [lindex [split $name _] 0]"
        }
        set worst_held [expr {max($worst_held, abs([lindex [dict get $residuals $name] 0]))}]
    }
    puts [format "model_held_out_pct = %.4f" $worst_held]
    if {$worst_ring > 0.1 || $worst_held > 0.2} {
        puts "the fit misses 0.1 % on the block runs or 0.2 % on the held-out runs"
        exit 1
    }
}
