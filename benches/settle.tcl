# KADRIX start-up bench
source [file join [file dirname [info script]] .. scripts kadrix_bench.tcl]
set temperature [kadrix::env_value SIGNOFF_TEMP]
set warmup [kadrix::warmup_periods]
set en_us 10
set pulse_us 5
set window_periods 64

# Fit the run to the process
# The settle row is judged at ss alone, where code 0, the slowest reference
# ring, runs until en is pulsed low: the release and about 25 periods. After
# the pulse it holds about ten sensor periods, as does the run with en rising
# with the supply. Code 7, the fastest ring, serves the warm-up test at every
# corner and runs without the pulse, 103, 110 and 86 reference periods after
# the release at tt, ss and ff (159, 121 and 251 kHz): a conversion window,
# the sixteen later windows that the warm-up test needs, and the periods
# before it settles. The other processes leave out code 0 and the pulse.
set process [kadrix::env_value SIGNOFF_PROCESS]
switch -- $process {
    ss { lassign {1100 1100 1000 1000} low_us(0) stop_us(7) after_us ramp_stop_us }
    ff { lassign {{} 450 {} 300} low_us(0) stop_us(7) after_us ramp_stop_us }
    default { lassign {{} 800 {} 500} low_us(0) stop_us(7) after_us ramp_stop_us }
}
set codes [expr {$process eq "ss" ? {0 7} : {7}}]
if {$process eq "ss"} {
    set stop_us(0) [expr {$low_us(0) + $pulse_us + $after_us}]
}

# Start at the lowest code with en pulsed low late in the run, at the
# highest code with en rising once, and at code 0 with en rising together
# with the supply
set jobs {}
foreach code $codes {
    if {$code == 0} {
        set en_wave [kadrix::en_pulse $vdd $en_us $low_us(0) $pulse_us]
    } else {
        set en_wave $en_us
    }
    lappend jobs [list settle_code$code $temperature \
        [kadrix::analog_fixture $vdd $en_wave [kadrix::trim_fixed $vdd $code]] \
        $stop_us($code) {v(clk_ref) v(clk_sen)}]
}
lappend jobs [list settle_ramp $temperature \
    [kadrix::analog_fixture $vdd [kadrix::en_with_supply $vdd] [kadrix::trim_fixed $vdd 0]] \
    $ramp_stop_us {v(clk_ref) v(clk_sen)}]
# Start the ss decks tight: at reltol 1e-3 all three stopped with "timestep too
# small", one at the start cell's release (doc/simulation.rst)
set tolerance [expr {$process eq "ss" ? "tight" : "loose"}]
set waves [kadrix::run_transients $folder $jobs $tolerance]

# Time each ring to 1 % of final after each rise of en
# The final frequency of each phase is the mean of its last periods.
set worst 0.0
proc report_settle {name edges start final_periods} {
    upvar worst worst
    set time [expr {[kadrix::settle_time $edges [expr {$start * 1e-6}] 0.01 $final_periods] * 1e6}]
    puts [format "%s_1pct_us = %.2f" $name $time]
    if {$time > $worst} {
        set worst $time
    }
}
set threshold [expr {$vdd / 2.0}]
foreach case [lmap job $jobs {lindex $job 0}] {
    set wave [dict get $waves $case]
    foreach ring {ref sen} {
        set edges($ring) [kadrix::rising_edges [dict get $wave time] [dict get $wave v(clk_$ring)] $threshold]
    }
    set final_periods [dict create ref 10 sen 6]
    if {$case eq "settle_ramp"} {
        foreach ring {ref sen} {
            report_settle ${case}_$ring $edges($ring) 0 [dict get $final_periods $ring]
        }
        continue
    }
    set code [string range $case end end]
    if {$code == 0} {
        set low [expr {$low_us(0) * 1e-6}]
    } else {
        set low [expr {$stop_us($code) * 1e-6}]
    }
    foreach ring {ref sen} {
        set first [kadrix::edges_between $edges($ring) 0 $low]
        report_settle settle_${ring}_code$code $first $en_us [dict get $final_periods $ring]
        if {$code == 0} {
            set second [kadrix::edges_between $edges($ring) [expr {$low + $pulse_us * 1e-6}] [expr {$stop_us(0) * 1e-6}]]
            report_settle settle_${ring}_pulse_code0 $second [expr {$low_us(0) + $pulse_us}] [dict get $final_periods $ring]
        }
    }
    if {$code != 7} {
        continue
    }

    # Count reference periods until the mean over a conversion window of both
    # clocks stays within 0.1 %, and compare with the logic's warm-up
    set first_ref [kadrix::edges_between $edges(ref) 0 $low]
    set first_sen [kadrix::edges_between $edges(sen) 0 $low]
    set periods [kadrix::window_settle_periods $first_ref $first_sen $window_periods 0.001]
    puts [format "warmup_needed_periods = %d" $periods]
    puts [format "warmup_needed_us = %.2f" [expr {([lindex $first_ref $periods] - $en_us * 1e-6) * 1e6}]]
    set margin [expr {$warmup - $periods}]
}
puts "warmup_periods = $warmup"
puts "warmup_margin_periods = $margin"
puts [format "settle_us = %.2f" $worst]
