# KADRIX start-up bench
source [file join [file dirname [info script]] .. scripts kadrix_bench.tcl]
set temperature [kadrix::env_value SIGNOFF_TEMP]
set en_us 10
set stop_us 1000

# Start from en rising at the lowest and highest trim codes
set jobs {}
foreach code {0 7} {
    lappend jobs [list settle_code$code $temperature \
        [kadrix::analog_fixture $vdd $en_us [kadrix::trim_fixed $vdd $code]] \
        $stop_us {v(clk_ref) v(clk_sen)}]
}
set waves [kadrix::run_transients $folder $jobs]

# Time each ring to 1 % and 0.1 % of its final frequency
set worst 0.0
foreach code {0 7} {
    set wave [dict get $waves settle_code$code]
    foreach ring {ref sen} {
        set edges [kadrix::rising_edges [dict get $wave time] [dict get $wave v(clk_$ring)] [expr {$vdd / 2.0}]]
        set coarse [expr {[kadrix::settle_time $edges [expr {$en_us * 1e-6}] 0.01] * 1e6}]
        puts [format "settle_%s_code%d_1pct_us = %.2f" $ring $code $coarse]
        if {$coarse > $worst} {
            set worst $coarse
        }

        # Report a ring that has not reached 0.1 % within the run, rather than fail the bench
        if {[catch {expr {[kadrix::settle_time $edges [expr {$en_us * 1e-6}] 0.001] * 1e6}} fine]} {
            puts "settle: $ring ring at code $code not within 0.1 % by $stop_us us ($fine)"
            continue
        }
        puts [format "settle_%s_code%d_0p1pct_us = %.2f" $ring $code $fine]
        if {$ring eq "ref"} {
            set final [kadrix::frequency [lrange $edges end-10 end] 10]
            puts [format "warmup_margin_code%d_us = %.2f" $code [expr {128.0 / $final * 1e6 - $fine}]]
        }
    }
}
puts [format "settle_us = %.2f" $worst]
