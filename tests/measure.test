# Waveform measurement tests
package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. scripts kadrix_measure.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# Sample a square wave with finite edges
proc square_wave {period high_share rise stop step {delay 0}} {
    set times {}
    set values {}
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $step}]} {
        set phase [expr {fmod($time - $delay + 10 * $period, $period)}]
        if {$phase < $rise} {
            set value [expr {$phase / $rise}]
        } elseif {$phase < $high_share * $period} {
            set value 1.0
        } elseif {$phase < $high_share * $period + $rise} {
            set value [expr {1.0 - ($phase - $high_share * $period) / $rise}]
        } else {
            set value 0.0
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

test edges-rising-only {rising edges of a 25 % duty wave fall on whole periods} -body {
    lassign [square_wave 10e-6 0.25 0.1e-6 100e-6 0.01e-6 2e-6] times values
    set edges [kadrix::rising_edges $times $values 0.5]
    format %.4f [expr {[lindex $edges 0] * 1e6}]
} -result 2.0500

test frequency-known {a 100 kHz wave reads 100 kHz, not 50 or 200} -body {
    lassign [square_wave 10e-6 0.5 0.1e-6 200e-6 0.02e-6] times values
    set edges [kadrix::rising_edges $times $values 0.5]
    format %.2f [expr {[kadrix::frequency $edges] / 1e3}]
} -result 100.00

test frequency-too-few {fewer periods than asked fails} -body {
    kadrix::frequency {1e-6 2e-6 3e-6} 4
} -returnCodes error -match glob -result {only 2 whole periods*}

test edges-backwards {time running backwards fails} -body {
    kadrix::rising_edges {0 2 1 3} {0 1 0 1} 0.5
} -returnCodes error -match glob -result {time runs backwards*}

test settle-known {a frequency step settles where its last wrong period ends} -body {
    # Periods of 20 us until 300 us, then 10 us
    set edges {}
    for {set time 0.0} {$time < 300e-6} {set time [expr {$time + 20e-6}]} { lappend edges $time }
    for {} {$time < 800e-6} {set time [expr {$time + 10e-6}]} { lappend edges $time }
    format %.1f [expr {[kadrix::settle_time $edges 0.0 0.01] * 1e6}]
} -result 300.0

test settle-start {settle time counts from the start time} -body {
    set edges {}
    for {set time 0.0} {$time < 300e-6} {set time [expr {$time + 20e-6}]} { lappend edges $time }
    for {} {$time < 800e-6} {set time [expr {$time + 10e-6}]} { lappend edges $time }
    format %.1f [expr {[kadrix::settle_time $edges 100e-6 0.01] * 1e6}]
} -result 200.0

test settle-still-moving {a drift inside the final periods fails} -body {
    set edges {}
    set time 0.0
    for {set i 0} {$i < 40} {incr i} {
        lappend edges $time
        set time [expr {$time + 10e-6 * (1.0 + 0.01 * $i)}]
    }
    kadrix::settle_time $edges 0.0 0.001
} -returnCodes error -match glob -result {frequency still moving*}

test settle-averaged {an average over four periods passes jitter and keeps the step} -body {
    # Ten periods of 1.1 us, then periods of 1.003 and 0.997 us in turn
    set edges {0.0}
    set time 0.0
    for {set i 0} {$i < 50} {incr i} {
        if {$i < 10} {
            set period 1.1e-6
        } elseif {$i % 2 == 0} {
            set period 1.003e-6
        } else {
            set period 0.997e-6
        }
        set time [expr {$time + $period}]
        lappend edges $time
    }
    format %.3f [expr {[kadrix::settle_time $edges 0.0 0.001 10 4] * 1e6}]
} -result 14.003

test settle-jitter-single {the same jitter fails the single-period test} -body {
    set edges {0.0}
    set time 0.0
    for {set i 0} {$i < 50} {incr i} {
        set time [expr {$time + ($i % 2 == 0 ? 1.003e-6 : 0.997e-6)}]
        lappend edges $time
    }
    kadrix::settle_time $edges 0.0 0.001
} -returnCodes error -match glob -result {frequency still moving*}

test settle-average-garbled {a window that is not a whole number of periods fails} -body {
    kadrix::settle_time {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} 0.0 0.01 10 2.5
} -returnCodes error -match glob -result {average_periods is '2.5'*}

# Edges in seconds: count edges, each followed by a period in us, and so on
proc edge_train {args} {
    set edges {}
    set time 0.0
    foreach {count period} $args {
        for {set i 0} {$i < $count} {incr i} {
            lappend edges [expr {$time * 1e-6}]
            set time [expr {$time + $period}]
        }
    }
    return $edges
}

test window-settle-known {the first window with no slow period counts from the first edge} -body {
    kadrix::window_settle_periods [edge_train 50 20 300 10] {} 64 0.001
} -result 50

test window-settle-not-single {one slow period inside a window still counts against it} -body {
    # A single 20 us period among 10 us ones moves a 64-period mean by 1.6 %
    kadrix::window_settle_periods [edge_train 100 10 1 20 200 10] {} 64 0.001
} -result 101

test window-settle-tolerance {periods 0.5 % long pass the 0.1 % test once 12 or fewer remain in a window} -body {
    list [kadrix::window_settle_periods [edge_train 100 10.05 300 10] {} 64 0.001] \
        [kadrix::window_settle_periods [edge_train 100 10.05 300 10] {} 64 0.002]
} -result {88 75}

test window-settle-other {the other clock settles the window later than the reference} -body {
    kadrix::window_settle_periods [edge_train 401 10] [edge_train 51 30 100 25] 64 0.001
} -result 151

test window-settle-other-order {a slow other clock and a fast one settle alike in either order} -body {
    list [kadrix::window_settle_periods [edge_train 401 10] [edge_train 51 30 100 25] 64 0.001] \
        [kadrix::window_settle_periods [edge_train 401 10] [edge_train 61 25 100 30] 64 0.001]
} -result {151 151}

test window-settle-moving {a clock still moving in its last window fails} -body {
    kadrix::window_settle_periods [edge_train 100 20 40 10] {} 64 0.001
} -returnCodes error -match glob -result {*still moving*}

test window-settle-short {too few edges for a window and its confirming windows fail} -body {
    kadrix::window_settle_periods [edge_train 80 10] {} 64 0.001
} -returnCodes error -match glob -result {only 80 reference edges*need 81}

test window-settle-enough {a settled train one edge longer than a window and its confirming windows passes} -body {
    kadrix::window_settle_periods [edge_train 81 10] {} 64 0.001
} -result 0

test window-settle-confirm {a settle point confirmed by too few later windows fails, and by enough passes} -body {
    set short [catch {kadrix::window_settle_periods [edge_train 30 20 75 10] {} 64 0.001} message]
    list $short [string match {*only 10 later windows*} $message] \
        [kadrix::window_settle_periods [edge_train 30 20 90 10] {} 64 0.001]
} -result {1 1 30}

test window-settle-garbled {a window that is not a whole number of periods fails} -body {
    kadrix::window_settle_periods [edge_train 300 10] {} 6.4 0.001
} -returnCodes error -match glob -result {window_periods is '6.4'*}

test pick-code-cold-first {the flattest code wins} -body {
    kadrix::pick_code {0 90 1 95 2 100 3 105} {0 99 1 98 2 101 3 90} {0 1 2 3}
} -result 2

test pick-code-hot-first {the same readings given hot first pick the same code} -body {
    set hot {3 90 2 101 1 98 0 99}
    set cold {3 105 2 100 1 95 0 90}
    kadrix::pick_code $cold $hot {0 1 2 3}
} -result 2

test pick-code-tie {a tie goes to the lower code} -body {
    kadrix::pick_code {0 100 1 100 2 100} {0 110 1 102 2 98} {0 1 2}
} -result 1

test pick-code-missing {a missing reading fails} -body {
    kadrix::pick_code {0 100 1 100} {0 101} {0 1}
} -returnCodes error -match glob -result {hot insertion has 1 readings*}

test pick-code-garbled {a reading that is not a positive number fails} -body {
    kadrix::pick_code {0 100 1 -5} {0 101 1 100} {0 1}
} -returnCodes error -match glob -result {*not a positive number}

# Typical readings in kHz at 0 and 70 C (alpha sweep, typical schematic)
set sweep_cold {0 92.915 1 108.120 2 125.913 3 146.696 4 171.069 5 199.389 6 232.424 7 270.671}
set sweep_hot {0 107.078 1 117.975 2 130.392 3 144.372 4 160.139 5 177.871 6 198.000 7 220.746}
proc sweep_part {sweep codes} {
    set result {}
    foreach code $codes { dict set result $code [dict get $sweep $code] }
    return $result
}

test bracket-known {codes 2 to 4 of the typical sweep keep code 3, as the full sweep does} -body {
    kadrix::bracket_codes [sweep_part $sweep_cold {2 3 4}] [sweep_part $sweep_hot {2 3 4}]
} -result {kept 3}

test bracket-closer-side {the smaller change is kept on either side of the crossing} -body {
    list [kadrix::bracket_codes {3 100 4 100} {3 101 4 97}] [kadrix::bracket_codes {3 100 4 100} {3 103 4 99}]
} -result {{kept 3} {kept 4}}

test bracket-key-order {readings given in another order keep the same code} -body {
    kadrix::bracket_codes {4 171.069 2 125.913 3 146.696} {3 144.372 4 160.139 2 130.392}
} -result {kept 3}

test bracket-look-higher {codes that all run fast when hot ask for the two codes above} -body {
    kadrix::bracket_codes [sweep_part $sweep_cold {0 1 2}] [sweep_part $sweep_hot {0 1 2}]
} -result {next {3 4}}

test bracket-look-lower {codes that all run slow when hot ask for the two codes below} -body {
    kadrix::bracket_codes [sweep_part $sweep_cold {4 5}] [sweep_part $sweep_hot {4 5}]
} -result {next {2 3}}

test bracket-after-second-round {a second round below the first brackets the crossing} -body {
    kadrix::bracket_codes [sweep_part $sweep_cold {2 3 4 5}] [sweep_part $sweep_hot {2 3 4 5}]
} -result {kept 3}

test bracket-ends {the end codes are kept when the crossing lies beyond them} -body {
    list [kadrix::bracket_codes {6 100 7 100} {6 110 7 105}] [kadrix::bracket_codes {0 100 1 100} {0 99 1 95}] \
        [kadrix::bracket_codes {1 100} {1 98}]
} -result {{kept 7} {kept 0} {next 0}}

test bracket-tie {a tie goes to the lower code} -body {
    kadrix::bracket_codes {2 100 3 100} {2 102 3 98}
} -result {kept 2}

test bracket-not-monotonic {a change that rises with the code fails} -body {
    kadrix::bracket_codes {2 100 3 100} {2 98 3 102}
} -returnCodes error -match glob -result {*not monotonic}

test bracket-missing {a code read at one insertion only fails} -body {
    kadrix::bracket_codes {2 100 3 100} {2 102}
} -returnCodes error -match glob -result {hot insertion has 1 readings*}

test bracket-garbled {a reading that is not a positive number fails} -body {
    kadrix::bracket_codes {2 100 3 abc} {2 102 3 98}
} -returnCodes error -match glob -result {*not a positive number}

test bracket-out-of-range {a code outside 0 to 7 fails} -body {
    kadrix::bracket_codes {8 100} {8 98}
} -returnCodes error -match glob -result {code '8' lies outside*}

test bracket-empty {no readings fail} -body {
    kadrix::bracket_codes {} {}
} -returnCodes error -result {no readings to bracket}

test drift-worst-either-sign {the worst deviation wins whichever side it lies} -body {
    list [format %.3f [kadrix::drift_pct {0 96 35 100 70 103} 35]] [format %.3f [kadrix::drift_pct {0 103 35 100 70 96} 35]]
} -result {4.000 4.000}

test drift-garbled {a garbled reading fails} -body {
    kadrix::drift_pct {0 abc 35 100 70 101} 35
} -returnCodes error -match glob -result {*not a positive number}

test tempco-sign {a rising ratio gives a positive tempco, a falling one negative} -body {
    list [format %.3f [kadrix::tempco_pct 1.0 1.05 30 40]] [format %.3f [kadrix::tempco_pct 1.05 1.0 30 40]]
} -result {0.488 -0.488}

test tempco-order {temperatures out of order fail} -body {
    kadrix::tempco_pct 1.0 1.05 40 30
} -returnCodes error -match glob -result {*not in rising order}

test average-ramp {a ramp from 0 to 2 over 0 to 2 s averages 0.5 over its first second} -body {
    format %.6f [kadrix::window_average {0 2} {0 2} 0 1]
} -result 0.500000

test average-step-order {a step averages by time, not by sample count} -body {
    list [format %.4f [kadrix::window_average {0 1 1.001 4} {1 1 3 3} 0 4]] \
        [format %.4f [kadrix::window_average {0 3 3.001 4} {3 3 1 1} 0 4]]
} -result {2.4998 2.5003}

test average-short {a window past the waveform's end fails} -body {
    kadrix::window_average {0 1} {1 1} 0 2
} -returnCodes error -match glob -result {*covers only*}

test average-garbled {a sample that is not a number fails} -body {
    kadrix::window_average {0 x 2} {1 1 1} 0 2
} -returnCodes error -match glob -result {*not a number*}

test average-lengths {unequal columns fail} -body {
    kadrix::window_average {0 1 2} {1 1} 0 2
} -returnCodes error -match glob -result {*times but*}

test wrdata-read {a wrdata file reads into named columns} -body {
    set wave [kadrix::read_wrdata [file join $cases wrdata_good.txt]]
    list [dict keys $wave] [lindex [dict get $wave v(clk_ref)] 2]
} -result {{time v(clk_ref) v(clk_sen)} 1.2}

test wrdata-garbled {a garbled line fails} -body {
    kadrix::read_wrdata [file join $cases wrdata_garbled.txt]
} -returnCodes error -match glob -result {line 4 of *not a number}

test wrdata-short {a truncated line fails} -body {
    kadrix::read_wrdata [file join $cases wrdata_short.txt]
} -returnCodes error -match glob -result {line 3 of * has 2 fields, not 3}

test wrdata-missing {a missing file fails} -body {
    kadrix::read_wrdata [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {no waveform file*}

# Ratios of a temperature scan across 1/3, crossing at 2.5 C with 0.57 %/K
proc scan_ratios {temperatures {pinned {}}} {
    set ratios {}
    foreach temperature $temperatures {
        if {$temperature in $pinned} {
            lappend ratios [expr {1.0 / 3.0}]
        } else {
            lappend ratios [expr {exp(0.0057 * ($temperature - 2.5)) / 3.0}]
        }
    }
    return $ratios
}
set scan_temperatures {-0.5 0.0 0.5 1.0 1.5 2.0 2.5 3.0 3.5 4.0 4.5 5.0 5.5}

test lock-free {a straight scan locks nowhere and keeps its slope} -body {
    set scan [kadrix::lock_scan $scan_temperatures [scan_ratios $scan_temperatures] [expr {1.0 / 3.0}]]
    list [format %.3f [dict get $scan slope_pct]] [dict get $scan locked] \
        [format %.3f [lindex [dict get $scan points] 0 2]]
} -result {0.570 {} -1.710}

test lock-plateau {ratios pinned at 1/3 beside the crossing are found} -body {
    set scan [kadrix::lock_scan $scan_temperatures [scan_ratios $scan_temperatures {2.0 2.5 3.0}] [expr {1.0 / 3.0}]]
    list [format %.3f [dict get $scan slope_pct]] [dict get $scan locked]
} -result {0.570 {2.0 3.0}}

test lock-plateau-descending {the same plateau is found with the temperatures given downwards} -body {
    set down [lreverse $scan_temperatures]
    set scan [kadrix::lock_scan $down [scan_ratios $down {2.0 2.5 3.0}] [expr {1.0 / 3.0}]]
    list [format %.3f [dict get $scan slope_pct]] [lsort -real [dict get $scan locked]]
} -result {0.570 {2.0 3.0}}

test lock-garbled {a ratio that is not a number fails} -body {
    kadrix::lock_scan {0 1 2 3} {0.33 0.33x 0.34 0.35} [expr {1.0 / 3.0}]
} -returnCodes error -match glob -result {*is not a temperature and a positive ratio*}

test lock-unpaired {temperatures without a ratio each fail} -body {
    kadrix::lock_scan {0 1 2 3} {0.33 0.34 0.35} [expr {1.0 / 3.0}]
} -returnCodes error -match glob -result {*each with one ratio*}

cleanupTests

# Ring load: a 100 kHz clock, and 1 nA with 2 nA more while the clock is high
proc ring_wave {} {
    lassign [square_wave 10e-6 0.25 0.1e-6 100e-6 0.01e-6 2e-6] times values
    set current {}
    foreach value $values {
        lappend current [expr {1e-9 + 2e-9 * $value}]
    }
    return [dict create time $times clk $values iva $current]
}

test ring-load-known {a ring at 100 kHz drawing 1.5 nA from 0.3 V} -body {
    set load [kadrix::averaged_ring_load [ring_wave] clk iva 0.3 1.0 5e-6 95e-6]
    list [format %.1f [dict get $load frequency]] [format %.4g [dict get $load current]] \
        [format %.4g [dict get $load resistance]] [format %.4g [dict get $load capacitance]]
} -result {100000.0 1.5e-09 2e+08 5e-14}

test ring-load-window {a later window reads the same ring} -body {
    set load [kadrix::averaged_ring_load [ring_wave] clk iva 0.3 1.0 40e-6 100e-6]
    format %.1f [dict get $load frequency]
} -result 100000.0

test ring-load-sign {a ring that feeds current into va fails} -body {
    set wave [ring_wave]
    set current {}
    foreach value [dict get $wave iva] {
        lappend current [expr {-$value}]
    }
    dict set wave iva $current
    kadrix::averaged_ring_load $wave clk iva 0.3 1.0 5e-6 95e-6
} -returnCodes error -match glob -result {the ring drew no current*}

test ring-load-short {a window of two periods fails} -body {
    kadrix::averaged_ring_load [ring_wave] clk iva 0.3 1.0 5e-6 35e-6
} -returnCodes error -match glob -result {only 2 whole periods*}

test ring-load-missing {a run without the current column fails} -body {
    set wave [ring_wave]
    dict unset wave iva
    kadrix::averaged_ring_load $wave clk iva 0.3 1.0 5e-6 95e-6
} -returnCodes error -result {no iva in the ring run}

test ring-load-garbled-va {a va that is not a number fails} -body {
    kadrix::averaged_ring_load [ring_wave] clk iva 0.3x 1.0 5e-6 95e-6
} -returnCodes error -result {va '0.3x' is not a positive number}
