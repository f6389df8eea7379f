# Block run tests
package require tcltest 2.5
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts kadrix_measure.tcl]
source [file join $here .. scripts kadrix_sim.tcl]
source [file join $here .. scripts kadrix_fit.tcl]
source [file join $here .. scripts kadrix_blocks.tcl]

set cases [file join $here cases]

# Make a ring run: a square wave at va with a current that is higher while high
proc ring_wave {ring period va high_current low_current stop {step 0.02e-6}} {
    set times {}
    set outs {}
    set currents {}
    for {set time 0.0} {$time <= $stop} {set time [expr {$time + $step}]} {
        # Rise over the first tenth of each period and fall over the sixth
        set phase [expr {fmod($time + 0.25 * $period, $period) / $period}]
        if {$phase < 0.1} {
            set share [expr {$phase / 0.1}]
        } elseif {$phase < 0.5} {
            set share 1.0
        } elseif {$phase < 0.6} {
            set share [expr {(0.6 - $phase) / 0.1}]
        } else {
            set share 0.0
        }
        lappend times $time
        lappend outs [expr {$share * $va}]
        lappend currents [expr {-($low_current + $share * ($high_current - $low_current))}]
    }
    return [dict create time $times v(out_$ring) $outs i(vva_$ring) $currents]
}

test reading-known {a 100 kHz ring drawing 3 and 1 nA reads 100 kHz and 2 nA} -body {
    set wave [ring_wave ref 10e-6 0.35 3e-9 1e-9 80e-6]
    set reading [kadrix::ring_reading $wave ref 0.35 1.5e-6]
    format "%.2f kHz %.3f nA" [expr {[dict get $reading frequency] / 1e3}] [expr {[dict get $reading current] * 1e9}]
} -result {100.00 kHz 2.000 nA}

test reading-skips-start {edges before the release do not count} -body {
    set wave [ring_wave sen 10e-6 0.3 2e-9 2e-9 60e-6]
    kadrix::ring_reading $wave sen 0.3 30e-6
} -returnCodes error -match glob -result {ring sen ran 3 rising edges after its release, 4 needed}

test reading-skips-stop {edges after the ring's stop do not count} -body {
    set wave [ring_wave sen 10e-6 0.3 2e-9 2e-9 80e-6]
    kadrix::ring_reading $wave sen 0.3 1.5e-6 30e-6
} -returnCodes error -match glob -result {ring sen ran 3 rising edges after its release, 4 needed}

test reading-window {a ring read between release and stop reads its own period} -body {
    set wave [ring_wave ref 8e-6 0.35 3e-9 1e-9 200e-6]
    format %.3f [expr {[dict get [kadrix::ring_reading $wave ref 0.35 1.5e-6 40e-6] frequency] / 1e3}]
} -result 125.000

test reading-short-code {a short run says so in its error code, with its edges} -body {
    set wave [ring_wave ref 10e-6 0.35 3e-9 1e-9 25e-6]
    catch {kadrix::ring_reading $wave ref 0.35 1.5e-6} message options
    lrange [dict get $options -errorcode] 0 1
} -result {KADRIX SHORT}

test reading-missing-column {a run without its current column fails} -body {
    set wave [ring_wave ref 10e-6 0.35 3e-9 1e-9 80e-6]
    dict unset wave i(vva_ref)
    kadrix::ring_reading $wave ref 0.35 1.5e-6
} -returnCodes error -result {ring run of ref has no i(vva_ref) column}

test reading-wrong-ring {the sensor's reading is not taken from the reference's columns} -body {
    kadrix::ring_reading [ring_wave ref 10e-6 0.35 3e-9 1e-9 80e-6] sen 0.35 1.5e-6
} -returnCodes error -result {ring run of sen has no v(out_sen) column}

test reading-current-sign {a ring that feeds current into va fails} -body {
    kadrix::ring_reading [ring_wave ref 10e-6 0.35 -3e-9 -1e-9 80e-6] ref 0.35 1.5e-6
} -returnCodes error -match glob -result {ring ref draws * A from va, not a positive current}

test dc-good {a good sweep reads every point with its code} -body {
    set points [kadrix::parse_dc_points [file join $cases blocks_dc_good.log] \
        [dict create 0 [file join $cases blocks_dc_code0.txt] 7 [file join $cases blocks_dc_code7.txt]] {70 35 0}]
    set point [lsearch -inline -index 0 [lsearch -all -inline -index 1 $points 7] 35]
    list [llength $points] [lrange $point 0 1] [format %.4f [expr {[lindex $point 3] / [lindex $point 2]}]]
} -result {6 {35 7} 1.2110}

test dc-garbled {a garbled number fails} -body {
    kadrix::parse_dc_points [file join $cases blocks_dc_good.log] \
        [dict create 7 [file join $cases blocks_dc_garbled.txt]] {70 35 0}
} -returnCodes error -match glob -result {line 3 of *blocks_dc_garbled.txt holds '3.75400O000e-01', not a number}

test dc-missing {a sweep without its 35 C point fails} -body {
    kadrix::parse_dc_points [file join $cases blocks_dc_good.log] \
        [dict create 7 [file join $cases blocks_dc_missing.txt]] {70 35 0}
} -returnCodes error -match glob -result {*blocks_dc_missing.txt holds 2 temperatures, 3 expected}

test dc-no-file {a sweep file that was never written fails} -body {
    kadrix::parse_dc_points [file join $cases blocks_dc_good.log] \
        [dict create 3 [file join $cases blocks_dc_code3.txt]] {70 35 0}
} -returnCodes error -match glob -result {no waveform file *blocks_dc_code3.txt}

test dc-source-stepping {an operating point found by source stepping fails} -body {
    kadrix::parse_dc_points [file join $cases blocks_dc_source_stepping.log] \
        [dict create 0 [file join $cases blocks_dc_code0.txt]] {70 35 0}
} -returnCodes error -match glob -result {*needed '*stepping*', so it carries ngspice's gmin shunt}

test dc-stepping-named {the sweep that needed stepping is named by its code} -body {
    catch {kadrix::parse_dc_points [file join $cases blocks_dc_second_stepping.log] \
        [dict create 0 [file join $cases blocks_dc_code0.txt] 7 [file join $cases blocks_dc_code7.txt]] {70 35 0}} message options
    list [dict get $options -errorcode] [string match "the sweeps of code 7 in *needed 'gmin stepping failed'*" $message]
} -result {{KADRIX STEPPING 7} 1}

test dc-stepping-order {a log whose first sweep needed stepping names the first code} -body {
    catch {kadrix::parse_dc_points [file join $cases blocks_dc_second_stepping.log] \
        [dict create 7 [file join $cases blocks_dc_code7.txt] 0 [file join $cases blocks_dc_code0.txt]] {70 35 0}} message options
    dict get $options -errorcode
} -result {KADRIX STEPPING 0}

test dc-stepping-skipped {the good sweep is read when the failed one is skipped} -body {
    set points [kadrix::parse_dc_points [file join $cases blocks_dc_second_stepping.log] \
        [dict create 0 [file join $cases blocks_dc_code0.txt] 7 [file join $cases blocks_dc_code7.txt]] {70 35 0} 7]
    lsort -unique [lmap point $points {lindex $point 1}]
} -result 0

test dc-second-state {a regulator found at va near 0.9 V fails} -body {
    kadrix::parse_dc_points [file join $cases blocks_dc_good.log] \
        [dict create 7 [file join $cases blocks_dc_high_state.txt]] {70 35 0}
} -returnCodes error -match glob -result {*blocks_dc_high_state.txt reads va/vb of 2.9529 and 0.9994 at 35 C, so a regulator has left regulation}

test devices-order {every deck keeps the reference ring ahead of the sensor ring} -body {
    set both [kadrix::block_devices {ref sen}]
    set first [kadrix::block_devices {ref}]
    list [string equal -length [string length $first] $first $both] [regexp {^xring_ref} $both]
} -result {1 1}

test devices-gap {a deck that skips the reference ring is refused} -body {
    kadrix::block_devices {sen core}
} -returnCodes error -result {blocks 'sen core' are not a leading part of 'ref sen core'}

test sweep-range {evenly spaced temperatures give the sweep's ends and step} -body {
    kadrix::sweep_range {0 35 70 17.5 52.5}
} -result {70 0 17.5}

test sweep-uneven {unevenly spaced temperatures are refused} -body {
    kadrix::sweep_range {0 30 70}
} -returnCodes error -result {temperatures '0 30 70' are not evenly spaced}

test plan-unknown {an unknown plan fails} -body {
    kadrix::block_plan quick
} -returnCodes error -result {plan 'quick' is neither full nor lean}

test plans-cover-range {the full plan fits both rings at 0, 35 and 70 C, the lean plan at 0 and 70 C} -body {
    lmap plan {full lean} {
        set fitted {}
        foreach deck [dict get [kadrix::block_plan $plan] ring_decks] {
            if {[dict get $deck use] eq "fit" && [dict exists $deck sen_share]} {
                lappend fitted [dict get $deck temperature]
            }
        }
        lsort -unique -real $fitted
    }
} -result {{0 35 70} {0 70}}

test plan-band {the full plan's reference points hold codes 2 to 4 at 0 and 70 C} -body {
    set shares {}
    foreach deck [dict get [kadrix::block_plan full] ring_decks] {
        if {[dict get $deck use] eq "fit" && [dict get $deck temperature] != 35} {
            dict lappend shares [dict get $deck temperature] [dict get $deck ref_share]
        }
    }
    lmap temperature {0 70} {lsort -real [dict get $shares $temperature]}
} -result {{0.98 1.02} {0.98 1.02}}

test plan-held-out {the full plan holds out codes 2 and 4 at 50 C} -body {
    lmap deck [dict get [kadrix::block_plan full] ring_decks] {
        if {[dict get $deck use] ne "held_out"} continue
        list [dict get $deck temperature] [dict get $deck ref_code]
    }
} -result {{50 2} {50 4}}

test deck-without-reference {a ring deck without the reference ring is refused} -body {
    kadrix::ring_deck [temporaryDirectory] blocks_sen_alone {sen 0.3} 35 1.2 50
} -returnCodes error -result {ring deck blocks_sen_alone holds rings 'sen', not ref or ref and sen}

test lean-needs-base {the lean plan's block runs fail without a base set} -body {
    kadrix::block_runs [file join [temporaryDirectory] blocks_never] lean
} -returnCodes error -result {the lean plan sweeps once with the ring loads of a base parameter set, and none was given}

test base-loads {a base set gives each load as 1/(C f), with each ring's own C, at every sweep temperature} -body {
    set base [kadrix::read_params [file join $cases fit_params_good.txt]]
    set loads [kadrix::base_loads $base {70 35 0}]
    set result {}
    foreach ring {ref sen} column {1 2} code {3 0} {
        lassign [lindex $loads $code $column] resistance tc1 tc2
        foreach temperature {0 70} {
            set offset [expr {$temperature - 27.0}]
            set va [kadrix::model_va $base $ring $code $temperature]
            set expected [expr {1.0 / ([kadrix::ring_charge_per_volt $ring] * [kadrix::model_frequency $base $ring $va $temperature])}]
            lappend result [format %.6f [expr {$resistance * (1 + $tc1 * $offset + $tc2 * $offset * $offset) / $expected}]]
        }
    }
    set result
} -result {1.000000 1.000000 1.000000 1.000000}

test guess-from-top {the next sweep starts from code 3 at the top temperature, in either order} -body {
    set points {{0 3 0.40 0.45 0.39} {70 2 0.31 0.33 0.30} {70 3 0.30 0.34 0.29} {35 3 0.35 0.39 0.34}}
    list [kadrix::dc_guess_from $points] [kadrix::dc_guess_from [lreverse $points]]
} -result {{vb 0.30 va_ref 0.34 va_sen 0.29} {vb 0.30 va_ref 0.34 va_sen 0.29}}

test guess-no-code3 {points without code 3 give no guess} -body {
    kadrix::dc_guess_from {{70 2 0.31 0.33 0.30}}
} -returnCodes error -result {no point at code 3 to start the next sweep from}

test predict-doubles {from runs at two temperatures, 26 mV more at the same slope reads twice as fast} -body {
    # Runs on ln(f) = 20 + (va / vt) / 1.4 - 10 / vt, whose slope at 27 C doubles f in 1.4 vt ln 2
    set history {}
    foreach temperature {0 70} {
        foreach va {0.3 0.4} {
            set vt [kadrix::thermal_voltage $temperature]
            lappend history [list $temperature $va [expr {exp(20 + $va / $vt / 1.4 - 10 / $vt)}]]
        }
    }
    set vt [kadrix::thermal_voltage 27]
    set step [expr {1.4 * $vt * log(2)}]
    set low [lindex [kadrix::predict_frequency $history tt 0.33 27] 0]
    set high [lindex [kadrix::predict_frequency $history tt [expr {0.33 + $step}] 27] 0]
    format %.4f [expr {$high / $low}]
} -result 2.0000

test predict-prior-margin {the first run of a corner takes the widest margin} -body {
    lindex [kadrix::predict_frequency {} ss 0.4 0] 1
} -result 1.4

test predict-anchor {with no runs yet, ss at its anchor's va and temperature reads the anchor} -body {
    format %.1f [expr {[lindex [kadrix::predict_frequency {} ss 0.4 0] 0] / 1e3}]
} -result 25.3

test stop-periods {a 100 kHz ring runs 3.4 periods after its release, times its margin} -body {
    format %.2f [kadrix::ring_stop_us 100e3 1.5 2]
} -result 52.60

test cpu-good {a cpu file reads user plus system seconds} -body {
    kadrix::cpu_seconds [file join $cases blocks_cpu_good.cpu]
} -result 11.495

test cpu-garbled {a cpu file without its line fails} -body {
    kadrix::cpu_seconds [file join $cases blocks_cpu_garbled.cpu]
} -returnCodes error -match glob -result {no cpu_seconds line in *blocks_cpu_garbled.cpu}

cleanupTests
