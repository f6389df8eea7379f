# KADRIX chip model bench
source [file join [file dirname [info script]] .. scripts kadrix_bench.tcl]
foreach script {kadrix_blocks.tcl kadrix_fit.tcl kadrix_model.tcl} {
    if {![file readable [file join $root scripts $script]]} {
        error "no scripts/$script, which the model bench needs"
    }
    source [file join $root scripts $script]
}

set corner [kadrix::env_value SIGNOFF_CORNER]
set codes {0 1 2 3 4 5 6 7}
set temperatures {0 27 70}

# The ratio is taken as a code at the conversion bench's Ncount
set ncount 64

# Fit the model to the block runs of this corner
# The decks go into the run folder itself, beside those of the core, so
# that the CPU table finds every one of them. CPU files of an earlier run
# are cleared first, because this bench adds up every one it finds.
file delete {*}[glob -nocomplain -directory $folder *.cpu]
puts "block runs (plan full) at $corner"
set readings [kadrix::block_runs $folder full]
set params [kadrix::fit_model $readings $corner]
set params_path [file join $folder kadrix_model_$corner.txt]
kadrix::write_params $params $params_path "benches/model.tcl (model bench) from block runs at $corner"
puts "model parameters written to $params_path"

# Show how closely the fit follows each ring run
foreach ring {ref sen} {
    foreach point [dict get $readings ring $ring] {
        lassign $point temperature va frequency
        puts [format "fit %s ring at %s C, va %.4f V: block run %.3f kHz, model %+.3f %%" $ring $temperature $va \
            [expr {$frequency / 1e3}] [expr {([kadrix::model_frequency $params $ring $va $temperature] / $frequency - 1.0) * 100.0}]]
    }
}

# Keep the flattest code of the model
puts "running the model at every code at [join $temperatures {, }] C"
set points {}
foreach temperature $temperatures {
    foreach code $codes {
        lappend points [list $temperature $code]
    }
}
set model [kadrix::model_frequencies $params_path $points [file join $folder model]]
foreach code $codes {
    dict set cold $code [lindex [dict get $model [list 0 $code]] 0]
    dict set hot $code [lindex [dict get $model [list 70 $code]] 0]
    puts [format "model code %d: f_ref %.3f kHz at 0 C, %.3f kHz at 70 C, change %+.3f %%" $code \
        [expr {[dict get $cold $code] / 1e3}] [expr {[dict get $hot $code] / 1e3}] \
        [expr {([dict get $hot $code] / [dict get $cold $code] - 1.0) * 100.0}]]
}
set kept [kadrix::pick_code $cold $hot $codes]
puts "kept_code = $kept"

# Run the transistor core at the kept code
set jobs {}
foreach temperature $temperatures {
    lappend jobs [list core_${temperature}c $temperature $vdd]
}
set core [kadrix::fixed_points $folder $kept $jobs]

# Compare both rings and the ratio codes
puts [format "%-12s %-14s %-14s %-9s %-14s %-14s %-9s" temperature "model f_ref" "core f_ref" error "model f_sen" "core f_sen" error]
set figures {}
set worst 0.0
foreach temperature $temperatures {
    lassign [dict get $model [list $temperature $kept]] model_ref model_sen
    set core_ref [dict get $core core_${temperature}c ref]
    set core_sen [dict get $core core_${temperature}c sen]
    puts [format "%-12s %-14.3f %-14.3f %+-9.3f %-14.3f %-14.3f %+-9.3f" "$temperature C" \
        [expr {$model_ref / 1e3}] [expr {$core_ref / 1e3}] [expr {($model_ref / $core_ref - 1.0) * 100.0}] \
        [expr {$model_sen / 1e3}] [expr {$core_sen / 1e3}] [expr {($model_sen / $core_sen - 1.0) * 100.0}]]
    set model_ratio [expr {$ncount * $model_sen / $model_ref}]
    set core_ratio [expr {$ncount * $core_sen / $core_ref}]
    lappend figures [format "model_ratio_%dc = %.5f" $temperature $model_ratio]
    lappend figures [format "core_ratio_%dc = %.5f" $temperature $core_ratio]
    set worst [expr {max($worst, abs($model_ratio / $core_ratio - 1.0) * 100.0)}]
}
puts [join $figures "\n"]
puts [format "ratio_error_pct = %.4f" $worst]

# Add up the CPU of every ngspice run
# A block run that ended too early and ran again longer keeps the first
# try's time as NAME_short.cpu beside its deck, so every .cpu file counts.
foreach deck [glob -nocomplain -directory $folder *.sp] {
    if {![file readable [file rootname $deck].cpu]} {
        error "no CPU time beside [file tail $deck]"
    }
}
set total 0.0
set block_total 0.0
foreach cpu_file [lsort [glob -nocomplain -directory $folder *.cpu]] {
    if {![regexp -line {^cpu_seconds ([0-9.]+) ([0-9.]+)$} [kadrix::read_text $cpu_file] -> user system]} {
        error "no cpu_seconds line in $cpu_file"
    }
    set seconds [expr {$user + $system}]
    puts [format "cpu %-28s %8.1f s" [file rootname [file tail $cpu_file]] $seconds]
    set total [expr {$total + $seconds}]
    if {![string match core_* [file tail $cpu_file]]} {
        set block_total [expr {$block_total + $seconds}]
    }
}
puts [format "cpu_seconds_blocks = %.1f" $block_total]
puts [format "cpu_seconds_total = %.1f" $total]
if {$block_total > 180.0 || $total > 600.0} {
    puts "the decks took more than the bench's budget of 3 CPU minutes for the block runs and 10 in all"
}
