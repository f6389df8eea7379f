# KADRIX start-up bench
source [file join [file dirname [info script]] .. scripts kadrix_bench.tcl]
set temperature [kadrix::env_value SIGNOFF_TEMP]
set en_us 10
# Run long enough for 13 periods of the sensor ring at ss, which on the
# extracted core leaves its balance point 390 us after en at 14.4 kHz
set stop_us 1300

# Start from en rising at the lowest and highest trim codes
set jobs {}
foreach code {0 7} {
    lappend jobs [list settle_code$code $temperature \
        [kadrix::analog_fixture $vdd $en_us [kadrix::trim_fixed $vdd $code]] \
        $stop_us {v(clk_ref) v(clk_sen)}]
}
set waves [kadrix::run_transients $folder $jobs tight]

# Time each ring to 1 % and 0.1 % of its final frequency
set worst 0.0
foreach code {0 7} {
    unset -nocomplain warmup
    set wave [dict get $waves settle_code$code]
    foreach ring {ref sen} {
        set edges [kadrix::rising_edges [dict get $wave time] [dict get $wave v(clk_$ring)] [expr {$vdd / 2.0}]]
        set coarse [expr {[kadrix::settle_time $edges [expr {$en_us * 1e-6}] 0.01] * 1e6}]
        puts [format "settle_%s_code%d_1pct_us = %.2f" $ring $code $coarse]
        if {$coarse > $worst} {
            set worst $coarse
        }

        # Average the 0.1 % test over several periods, since the tap noise
        # jitters single periods by more than that. The sensor ring gives only
        # about 13 periods in the run at ss on the extracted core, so it is
        # held against its last 6. Report a ring that has not reached it,
        # rather than fail the bench.
        if {$ring eq "ref"} {
            lassign {10 5} final_periods average_periods
        } else {
            lassign {6 4} final_periods average_periods
        }
        if {[catch {expr {[kadrix::settle_time $edges [expr {$en_us * 1e-6}] 0.001 $final_periods $average_periods] * 1e6}} fine]} {
            puts "settle: $ring ring at code $code not within 0.1 % by $stop_us us ($fine)"
            continue
        }
        puts [format "settle_%s_code%d_0p1pct_us = %.2f" $ring $code $fine]

        # Compare with the logic's warm-up of 128 reference periods
        if {$ring eq "ref"} {
            set warmup [expr {128.0 / [kadrix::frequency [lrange $edges end-10 end] 10] * 1e6}]
            puts [format "warmup_margin_code%d_us = %.2f" $code [expr {$warmup - $fine}]]
        } elseif {[info exists warmup]} {
            puts [format "warmup_margin_sen_code%d_us = %.2f" $code [expr {$warmup - $fine}]]
        }
    }
}
puts [format "settle_us = %.2f" $worst]
