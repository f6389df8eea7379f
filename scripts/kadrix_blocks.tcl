# KADRIX block runs for the chip model

namespace eval kadrix {
    variable blocks_root [file normalize [file join [file dirname [info script]] ..]]
}
if {[info commands kadrix::least_squares] eq ""} {
    source [file join $kadrix::blocks_root scripts kadrix_fit.tcl]
}

# Points of each plan
# Each ring deck runs the reference ring at a share of one code's va and,
# where it gives sen_share, the sensor ring at a share of its own va. The
# reference points sit around code 3, whose band of 0.98 to 1.02 holds codes 2
# to 4, so codes 0, 1 and 5 to 7 extrapolate. first_codes are swept before
# the rings to find their va; an empty list means that the plan's only sweep
# comes first, with the ring loads of the base set. repeat names the deck
# whose reference point runs again alone under mismatch, and periods the
# whole periods read in each ring run.
proc kadrix::block_plan {plan} {
    switch -- $plan {
        full {
            return [dict create \
                dc_temperatures {70 65 60 55 50 45 40 35 30 25 20 15 10 5 0} \
                first_codes {2 3 4} \
                ring_decks {
                    {temperature 35 ref_code 3 ref_share 1.0 sen_share 1.0 use fit}
                    {temperature 70 ref_code 3 ref_share 0.98 sen_share 0.98 use fit}
                    {temperature 0 ref_code 3 ref_share 1.02 sen_share 1.02 use fit}
                    {temperature 70 ref_code 3 ref_share 1.02 sen_share 1.02 use fit}
                    {temperature 0 ref_code 3 ref_share 0.98 sen_share 0.98 use fit}
                    {temperature 50 ref_code 2 ref_share 1.0 sen_share 1.0 use held_out}
                    {temperature 50 ref_code 4 ref_share 1.0 use held_out}
                } \
                repeat 0 periods 2]
        }
        lean {
            return [dict create \
                dc_temperatures {70 35 0} \
                first_codes {} \
                ring_decks {
                    {temperature 70 ref_code 3 ref_share 1.0 sen_share 1.0 use fit}
                    {temperature 0 ref_code 3 ref_share 1.0 sen_share 1.0 use fit}
                } \
                repeat 0 periods 1]
        }
        default { error "plan '$plan' is neither full nor lean" }
    }
}

# Ring with its level shifter, clock buffer and wire estimates
# Both rings take their own va and run from the bench, with en through 10 kOhm.
proc kadrix::ring_part {ring} {
    return [join [list \
        "xring_$ring va_ring_$ring vss out_$ring run_$ring kadrix_ring" \
        "xls_$ring vdd vss va_ring_$ring en out_$ring ls_$ring kadrix_ls" \
        "xbuf_$ring clk_$ring ls_$ring vdd vss sg13g2_buf_1" \
        "xwire_ls_$ring ls_$ring vss cparasitic C=5f" \
        "xwire_run_$ring run_$ring vss cparasitic C=15f"] "\n"]
}

# Bias cell and both regulators, each loaded by its ring's averaged load
# The wire loads are those of the core's leaf estimates and of the drawn core
# beyond them, as in the stability bench.
proc kadrix::core_part {} {
    return [join [list \
        "xbias vdd vss en ibias vb nbias run_bias kadrix_bias" \
        "xreg_ref vdd vss en vb nbias trim0 trim1 trim2 vss va_ref kadrix_reg" \
        "xreg_sen vdd vss en vb nbias vss vss vss vdd va_sen kadrix_reg" \
        "Rload_ref va_ref vss 80meg" \
        "Rload_sen va_sen vss 80meg" \
        "xwire_vb vb vss cparasitic C=15f" \
        "xwire_nbias nbias vss cparasitic C=15f" \
        "xwire_run_bias run_bias vss cparasitic C=15f" \
        "xwire_va_ref va_ref vss cparasitic C=8f" \
        "xwire_va_sen va_sen vss cparasitic C=8f" \
        "xwire_core_va_ref va_ref vss cparasitic C=95f" \
        "xwire_core_va_sen va_sen vss cparasitic C=95f" \
        "xwire_core_vb vb vss cparasitic C=54f"] "\n"]
}

# Devices of a deck, always in one order
# ngspice draws each device's mismatch in netlist order from the sample's
# seed. Every deck therefore lists the reference ring first, then the sensor
# ring, then the bias cell and regulators, and leaves out only a tail: the
# blocks it keeps draw exactly what they draw in the longest deck. Sources
# draw nothing and may differ.
proc kadrix::block_devices {blocks} {
    set order {ref sen core}
    set count [llength $blocks]
    if {$count == 0 || $count > 3 || [lrange $order 0 [expr {$count - 1}]] ne $blocks} {
        error "blocks '$blocks' are not a leading part of '$order'"
    }
    set lines {}
    foreach block $blocks {
        if {$block eq "core"} {
            lappend lines [kadrix::core_part]
        } else {
            lappend lines [kadrix::ring_part $block]
        }
    }
    return [join $lines "\n"]
}

# Start time of each ring in a transient, in us
proc kadrix::ring_release_us {} {
    return 1.5
}

# Transient deck of the rings at fixed supplies
# rings maps each ring in the deck to its va, and stops to the time in us at
# which its run falls. The reference ring is in every deck, so the blocks are
# always a leading part of the device order.
# Each ring is stopped by its run input once it has run its periods, because
# a faster ring left running would set the time step until the slower ring
# ends. A stopped ring stands as a static chain.
proc kadrix::ring_deck {folder name rings temperature vdd stops} {
    set blocks [expr {[dict exists $rings sen] ? {ref sen} : {ref}}]
    if {![dict exists $rings ref] || [dict size $rings] != [llength $blocks]} {
        error "ring deck $name holds rings '[dict keys $rings]', not ref or ref and sen"
    }
    set deck [file join $folder $name.sp]
    set data [file join $folder $name.txt]
    set release [kadrix::ring_release_us]
    set end 0.0
    set lines [list "* KADRIX block run $name, rings [join $blocks { and }] at $temperature C" [kadrix::deck_includes]]
    lappend lines ".temp $temperature" ".options klu" "" "* supplies, en and each ring's run"
    lappend lines "Vss vss 0 0" "Vdd vdd 0 PWL(0 0 1u $vdd)" \
        "Ven en_source 0 PWL(0 0 1u $vdd)" "Ren en_source en 10k"
    set signals {}
    foreach ring $blocks {
        if {![dict exists $stops $ring]} {
            error "ring deck $name has no stop time for ring $ring"
        }
        set stop [dict get $stops $ring]
        set end [expr {max($end, $stop + 0.2)}]
        lappend lines [format "Vva_%s va_ring_%s 0 PWL(0 0 1u %.10g)" $ring $ring [dict get $rings $ring]] \
            [format "Vrun_%s run_source_%s 0 PWL(0 0 %gu 0 %gu %s %.3fu %s %.3fu 0)" $ring $ring \
                $release [expr {$release + 0.1}] $vdd $stop $vdd [expr {$stop + 0.1}]] \
            "Rrun_$ring run_source_$ring run_$ring 10k"
        lappend signals v(out_$ring) i(vva_$ring)
    }
    lappend lines "" "* blocks" [kadrix::block_devices $blocks]
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9" \
        "save [join $signals { }]" \
        [format "tran 0.05u %.3fu 0 0.5u uic" $end] \
        "wrdata $data [join $signals { }]" ".endc" ".end"
    kadrix::write_lines $deck $lines
    file delete -force $data [file join $folder $name.log]
    return [list $deck $data]
}

# Temperature sweeps of the bias cell and both regulators
# Each load is {code {r tc1 tc2} {r tc1 tc2}}: the resistor of each ring's
# averaged load at 27 C and its temperature terms, so that it follows the
# ring's current through the sweep. Each code sweeps down from the top
# temperature, each point from the one before, because operating points
# solved afresh below 30 C settled on a second state with va near 0.9 V.
# Each load term goes in an alter of its own, since ngspice drops the
# temperature terms of an alter that also sets r.
# guess holds vb, va_ref and va_sen near the top temperature for a nodeset,
# and the deck's own temperature is the top one, at which ngspice solves the
# first point. At the ss corner's 0 C the sweeps of single codes fell through
# gmin stepping to source stepping, whose shunt would stay in every point.
proc kadrix::dc_deck {folder name vdd loads temperatures guess} {
    set deck [file join $folder $name.sp]
    lassign [kadrix::sweep_range $temperatures] top bottom step
    set lines [list "* KADRIX block run $name, bias cell and regulators" [kadrix::deck_includes] ".temp $top"]
    lappend lines "" "* supplies, bench current, en and trim"
    lappend lines "Vss vss 0 0" "Vdd vdd 0 $vdd" "Ven en_source 0 $vdd" "Ren en_source en 10k" \
        "Ibias ibias 0 5n" "Rbias ibias 0 10G" "Cbias ibias 0 100f"
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend lines "Vtrim$bit trim${bit}_source 0 0" "Rtrim$bit trim${bit}_source trim$bit 10k"
    }
    foreach ring {ref sen} {
        lappend lines "Vva_$ring va_ring_$ring 0 0.3" "Vrun_$ring run_source_$ring 0 0" \
            "Rrun_$ring run_source_$ring run_$ring 10k"
    }
    lappend lines "" "* blocks" [kadrix::block_devices {ref sen core}]
    foreach node {vb va_ref va_sen} {
        if {![dict exists $guess $node] || ![string is double -strict [dict get $guess $node]]} {
            error "the nodeset of deck $name has no number for $node"
        }
    }
    lappend lines [format ".nodeset v(vb)=%.4f v(va_ref)=%.4f v(va_sen)=%.4f" \
        [dict get $guess vb] [dict get $guess va_ref] [dict get $guess va_sen]]

    # Allow each sweep point more iterations than ngspice's 50
    # With 50, points of the ss sweeps fell back to gmin stepping, which
    # failed at some codes, or to source stepping, whose shunt then moved va
    # by 0.15 % for the rest of the sweep. The full plan's 5 C steps needed
    # 500 at ss. The lean plan's 35 C steps needed 200 at ss and took twice
    # as long with 500 (one mismatch sample at ss, and at tt).
    lappend lines ".options itl2=[expr {$step < 10 ? 500 : 200}]"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=9"
    foreach load $loads {
        lassign $load code ref_terms sen_terms
        for {set bit 0} {$bit < 3} {incr bit} {
            lappend lines "alter vtrim$bit dc=[expr {(($code >> $bit) & 1) ? $vdd : 0}]"
        }
        foreach ring {ref sen} terms [list $ref_terms $sen_terms] {
            lassign $terms resistance tc1 tc2
            lappend lines [format "alter rload_%s r=%.6g" $ring $resistance] \
                [format "alter rload_%s tc1=%.6g" $ring $tc1] [format "alter rload_%s tc2=%.6g" $ring $tc2]
        }
        set data [file join $folder ${name}_code$code.txt]
        file delete -force $data
        lappend lines "dc temp $top $bottom -$step" "wrdata $data v(vb) v(va_ref) v(va_sen)"
    }
    lappend lines ".endc" ".end"
    kadrix::write_lines $deck $lines
    file delete -force [file join $folder $name.log]
    return $deck
}

# First guess of vb and both va at 70 C for each process, at code 3
# The values are those of the nominal sweeps at each corner.
proc kadrix::dc_guess {process} {
    switch -- $process {
        ss { return {vb 0.330 va_ref 0.372 va_sen 0.330} }
        ff { return {vb 0.220 va_ref 0.248 va_sen 0.220} }
        default { return {vb 0.275 va_ref 0.310 va_sen 0.275} }
    }
}

# Top, bottom and step of a sweep through evenly spaced temperatures
proc kadrix::sweep_range {temperatures} {
    set sorted [lsort -real -decreasing $temperatures]
    set top [lindex $sorted 0]
    set bottom [lindex $sorted end]
    if {[llength $sorted] < 3} {
        error "a sweep needs 3 temperatures or more, not '$temperatures'"
    }
    set step [expr {double($top - $bottom) / ([llength $sorted] - 1)}]
    foreach temperature $sorted expected [lmap index [lsort -integer [lsearch -all $sorted *]] {expr {$top - $index * $step}}] {
        if {abs($temperature - $expected) > 1e-9} {
            error "temperatures '$temperatures' are not evenly spaced"
        }
    }
    return [list $top $bottom $step]
}

# Read the points of a dc deck
# Each point is {temperature code vb va_ref va_sen}. A missing or garbled
# point fails, and so does an operating point that needed source stepping or
# a transient, because both leave ngspice's gmin shunt behind, or one whose
# Va/Vb lies outside the regulators' range. Where the log holds one sweep
# per code, the error names the codes that needed stepping. Codes in skip
# are left out.
proc kadrix::parse_dc_points {log data_files temperatures {skip {}}} {
    if {![file readable $log]} {
        error "no dc log at $log"
    }
    set text [kadrix::read_text $log]
    set pattern {source stepping|transient op|gmin stepping failed}
    set ends [regexp -all -indices -inline {No\. of Data Rows} $text]
    if {[llength $ends] == [dict size $data_files] && [llength $ends] > 0} {
        # Name each sweep that needed stepping, so that it can run again alone
        set failed {}
        set start 0
        foreach code [dict keys $data_files] end $ends {
            set segment [string range $text $start [lindex $end 0]]
            set start [lindex $end 1]
            if {$code ni $skip && [regexp -nocase -- $pattern $segment match]} {
                lappend failed $code
                set reason $match
            }
        }
        if {$failed ne {}} {
            error "the sweeps of code [join $failed { and }] in $log needed '$reason', so they carry ngspice's gmin shunt" \
                {} [list KADRIX STEPPING $failed]
        }
    } elseif {[regexp -nocase -- $pattern $text match]} {
        error "an operating point in $log needed '$match', so it carries ngspice's gmin shunt"
    }
    set points {}
    dict for {code data} $data_files {
        if {$code in $skip} {
            continue
        }
        set wave [kadrix::read_wrdata $data]
        foreach name {temp-sweep v(vb) v(va_ref) v(va_sen)} {
            if {![dict exists $wave $name]} {
                error "$data has no $name column"
            }
        }
        set read [lsort -real [dict get $wave temp-sweep]]
        set wanted [lsort -real $temperatures]
        if {[llength $read] != [llength $wanted]} {
            error "$data holds [llength $read] temperatures, [llength $wanted] expected"
        }
        foreach got $read want $wanted {
            if {abs($got - $want) > 1e-6} {
                error "$data holds a point at $got C where $want C was expected"
            }
        }
        foreach temperature [dict get $wave temp-sweep] vb [dict get $wave v(vb)] va_ref [dict get $wave v(va_ref)] va_sen [dict get $wave v(va_sen)] {
            if {$vb <= 0} {
                error "$data reads vb $vb V at $temperature C"
            }
            set ref_ratio [expr {$va_ref / $vb}]
            set sen_ratio [expr {$va_sen / $vb}]
            if {$ref_ratio < 0.95 || $ref_ratio > 1.35 || $sen_ratio < 0.9 || $sen_ratio > 1.1} {
                error "$data reads va/vb of [format %.4f $ref_ratio] and [format %.4f $sen_ratio] at [format %g $temperature] C, so a regulator has left regulation"
            }
            lappend points [list [format %g [expr {round($temperature * 1e6) / 1e6}]] $code $vb $va_ref $va_sen]
        }
    }
    return $points
}

proc kadrix::write_lines {path lines} {
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

# Frequency and mean va current of one ring run
# The ring's output is read at half its va between its release and its stop.
# The first period after the release runs about 1 % long, so it is skipped,
# and the next whole periods are averaged.
proc kadrix::ring_reading {wave ring va release_s {stop_s {}} {periods 2}} {
    set out_name "v(out_$ring)"
    set current_name "i(vva_$ring)"
    foreach name [list time $out_name $current_name] {
        if {![dict exists $wave $name]} {
            error "ring run of $ring has no $name column"
        }
    }
    set times [dict get $wave time]
    if {$stop_s eq {}} {
        set stop_s [lindex $times end]
    }
    set edges [kadrix::rising_edges $times [dict get $wave $out_name] [expr {$va / 2.0}]]
    set edges [kadrix::edges_between $edges $release_s $stop_s]
    set needed [expr {$periods + 2}]
    if {[llength $edges] < $needed} {
        error "ring $ring ran [llength $edges] rising edges after its release, $needed needed" \
            {} [list KADRIX SHORT $edges]
    }
    set read [lrange $edges 1 [expr {$needed - 1}]]
    set frequency [kadrix::frequency $read $periods]
    set current [expr {-[kadrix::window_average $times [dict get $wave $current_name] [lindex $read 0] [lindex $read end]]}]
    if {$current <= 0} {
        error "ring $ring draws [format %.4g $current] A from va, not a positive current"
    }
    return [dict create frequency $frequency current $current]
}

# Anchor of the first stop times: temperature, va and ring frequency
# These are the start-cell runs at each process's own corner.
proc kadrix::ring_anchor {process} {
    switch -- $process {
        ss { return {0.0 0.40 25.3e3} }
        ff { return {70.0 0.25 251e3} }
        default { return {27.0 0.35 104.5e3} }
    }
}

# Predict a ring frequency from the runs so far, and a margin for it
# Both rings are alike apart from mismatch, so their runs are pooled. With
# runs at two temperatures or more, ln(f) is fitted as linear in va/vt and
# 1/vt; else the nearest run is moved by a slope factor of 1.8 and 1.8 %/K.
# The anchor alone came within 10 % of the first runs at tt.
proc kadrix::predict_frequency {history process va temperature} {
    set vt [kadrix::thermal_voltage $temperature]
    set temperatures [lsort -unique -real [lmap point $history {lindex $point 0}]]
    set voltages [lsort -unique -real [lmap point $history {lindex $point 1}]]
    if {[llength $history] >= 3 && [llength $temperatures] >= 2 && [llength $voltages] >= 2} {
        set rows {}
        set targets {}
        foreach point $history {
            lassign $point point_temperature point_va frequency
            set point_vt [kadrix::thermal_voltage $point_temperature]
            lappend rows [list 1.0 [expr {$point_va / $point_vt}] [expr {1.0 / $point_vt}]]
            lappend targets [expr {log($frequency)}]
        }
        if {![catch {kadrix::least_squares $rows $targets} terms]} {
            lassign $terms constant slope offset
            set margin [expr {$temperature >= [lindex $temperatures 0] && $temperature <= [lindex $temperatures end] ? 1.1 : 1.25}]
            return [list [expr {exp($constant + $slope * $va / $vt + $offset / $vt)}] $margin]
        }
    }
    if {[llength $history] == 0} {
        set base [kadrix::ring_anchor $process]
        set margin 1.4
    } else {
        set base [lindex $history 0]
        foreach point $history {
            if {abs([lindex $point 0] - $temperature) < abs([lindex $base 0] - $temperature)} {
                set base $point
            }
        }
        set margin [expr {[lindex $base 0] == $temperature ? 1.3 : 1.6}]
    }
    lassign $base base_temperature base_va base_frequency
    set exponent [expr {($va - $base_va) / (1.8 * $vt) + 0.018 * ($temperature - $base_temperature)}]
    return [list [expr {$base_frequency * exp($exponent)}] $margin]
}

# Stop time in us for the edges that a reading needs after the release
# The first edge comes within a quarter period of the release.
proc kadrix::ring_stop_us {frequency margin {periods 2}} {
    return [expr {[kadrix::ring_release_us] + 0.1 + 1e6 * ($periods + 1.4) * $margin / $frequency}]
}

# Run ring decks, at most two ngspice side by side
# Each job is a dictionary with name, temperature, rings (each ring's va),
# periods, use and, in the lean plan, base. Each ring's stop time comes from
# the base set where there is one, else from the runs finished so far. A run that ends before the fifth edge of a ring runs once
# more, long enough by that ring's own edges.
proc kadrix::run_ring_jobs {folder jobs vdd process} {
    variable ring_queue $jobs
    variable ring_running 0
    variable ring_history {}
    variable ring_results [dict create]
    variable ring_failures {}
    while {[llength $ring_queue] > 0 || $ring_running > 0} {
        while {$ring_running < 2 && [llength $ring_queue] > 0} {
            set job [lindex $ring_queue 0]
            set ring_queue [lrange $ring_queue 1 end]
            if {[catch {kadrix::start_ring_job $folder $job $vdd $process} message]} {
                lappend ring_failures "[dict get $job name]: $message"
            }
        }
        if {$ring_running > 0} {
            vwait kadrix::ring_running
        }
    }
    if {[llength $ring_failures] > 0} {
        error "ring runs failed:\n[join $ring_failures \n]"
    }
    return $ring_results
}

proc kadrix::start_ring_job {folder job vdd process} {
    variable ring_running
    variable ring_history
    set name [dict get $job name]
    set temperature [dict get $job temperature]
    set rings [dict get $job rings]
    if {[dict exists $job stops]} {
        set stops [dict get $job stops]
    } else {
        set stops [dict create]
        dict for {ring va} $rings {
            if {[dict exists $job base]} {
                set predicted [kadrix::model_frequency [dict get $job base] $ring $va $temperature]
                set margin 1.1
            } else {
                lassign [kadrix::predict_frequency $ring_history $process $va $temperature] predicted margin
            }
            dict set stops $ring [kadrix::ring_stop_us $predicted $margin [dict get $job periods]]
        }
    }
    lassign [kadrix::ring_deck $folder $name $rings $temperature $vdd $stops] deck data
    set log [file join $folder $name.log]
    set described [join [lmap {ring va} $rings {format "%s at %.4f V to %.1f us" $ring $va [dict get $stops $ring]}] ", "]
    puts "running $name at $temperature C, $described"
    set channel [open |[kadrix::timed_ngspice [list -b -o $log $deck] [file rootname $deck].cpu] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list kadrix::end_ring_job $channel $folder $job $data $log $stops]
    incr ring_running
}

proc kadrix::end_ring_job {channel folder job data log stops} {
    variable ring_running
    variable ring_queue
    variable ring_history
    variable ring_results
    variable ring_failures
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set name [dict get $job name]
    set release [expr {[kadrix::ring_release_us] * 1e-6}]
    set failed [catch {
        kadrix::check_run $name $log $status
        set wave [kadrix::read_wrdata $data]
        set readings [dict create]
        set short {}
        dict for {ring va} [dict get $job rings] {
            set stop [expr {[dict get $stops $ring] * 1e-6}]
            if {[catch {kadrix::ring_reading $wave $ring $va $release $stop [dict get $job periods]} reading options]} {
                if {[lrange [dict get $options -errorcode] 0 1] ne {KADRIX SHORT}} {
                    error $reading [dict get $options -errorinfo] [dict get $options -errorcode]
                }
                lappend short $ring [lindex [dict get $options -errorcode] 2] $reading
            } else {
                dict set readings $ring $reading
            }
        }
        if {$short ne {}} {
            error "short run" {} [list KADRIX SHORT $short]
        }
        set readings
    } readings options]
    if {!$failed} {
        set cpu [kadrix::cpu_seconds [file join $folder $name.cpu]]
        dict set ring_results $name [dict create rings $readings cpu_seconds $cpu]
        dict for {ring reading} $readings {
            lappend ring_history [list [dict get $job temperature] [dict get $job rings $ring] [dict get $reading frequency]]
        }
    } elseif {[lrange [dict get $options -errorcode] 0 1] eq {KADRIX SHORT} && ![dict exists $job stops]} {
        # Size each short ring's second run from the edges of its first
        foreach {ring edges message} [lindex [dict get $options -errorcode] 2] {
            if {[llength $edges] >= 2} {
                set period [expr {([lindex $edges end] - [lindex $edges 0]) / ([llength $edges] - 1)}]
            } else {
                set period [expr {([dict get $stops $ring] * 1e-6 - $release) / 2.0}]
            }
            dict set stops $ring [expr {max([dict get $stops $ring], [kadrix::ring_stop_us [expr {1.0 / $period}] 1.1 [dict get $job periods]])}]
            puts "rerunning $name longer: $message"
        }
        dict set job stops $stops
        set ring_queue [linsert $ring_queue 0 $job]
        file rename -force [file join $folder $name.cpu] [file join $folder ${name}_short.cpu]
    } else {
        lappend ring_failures "$name: $readings"
    }
    incr ring_running -1
}

# CPU seconds of one deck from its .cpu file
proc kadrix::cpu_seconds {path} {
    if {![file readable $path]} {
        error "no CPU time at $path"
    }
    if {![regexp {cpu_seconds\s+([0-9.]+)\s+([0-9.]+)} [kadrix::read_text $path] -> user system]} {
        error "no cpu_seconds line in $path"
    }
    return [expr {$user + $system}]
}

# Run one dc deck and read its points
# A code whose sweep needed stepping runs again alone, with its own va in the
# nodeset, and fails if it needs stepping again.
proc kadrix::run_dc {folder name vdd loads temperatures guess} {
    set points [kadrix::run_dc_deck $folder $name $vdd $loads $temperatures $guess]
    if {[lindex $points 0] ne "retry"} {
        return $points
    }
    lassign $points -> points failed message
    puts "$message; running them again alone"
    foreach load $loads {
        set code [lindex $load 0]
        if {$code ni $failed} {
            continue
        }
        set own $guess
        dict set own va_ref [expr {[dict get $guess va_ref] * (1.0732 + 0.0197 * $code) / (1.0732 + 0.0197 * 3)}]
        set again [kadrix::run_dc_deck $folder ${name}_code${code}_alone $vdd [list $load] $temperatures $own]
        if {[lindex $again 0] eq "retry"} {
            puts "[lindex $again 3]; running code $code again from every node of its first point"
            set again [kadrix::run_dc_from_solution $folder ${name}_code${code}_alone $vdd $load $temperatures $own]
        }
        lappend points {*}$again
    }
    return $points
}

# Sweep one code from a nodeset of every node of its first point
# Some mismatch samples at ss found no first operating point by gmin
# stepping, even alone. An operating point that may step the sources gives
# every node's voltage, and the sweep then starts from all of them in 5 C
# steps and converges with no stepping, so it carries no shunt. A sweep
# that still needs stepping fails.
proc kadrix::run_dc_from_solution {folder name vdd load temperatures guess} {
    # Sweep in 5 C steps, so that each point starts next to the last one
    lassign [kadrix::sweep_range $temperatures] top bottom
    set fine {}
    for {set temperature $top} {$temperature >= $bottom - 1e-9} {set temperature [expr {$temperature - 5.0}]} {
        lappend fine $temperature
    }
    set wanted $temperatures
    set temperatures $fine
    set deck [kadrix::dc_deck $folder $name $vdd [list $load] $temperatures $guess]
    set text [kadrix::read_text $deck]
    set control [string first ".control" $text]
    if {$control < 0} {
        error "no control block in $deck"
    }
    set nodes [file join $folder ${name}_nodes.txt]
    file delete -force $nodes
    set first_lines {}
    foreach line [split [string range $text $control end] "\n"] {
        if {[regexp {^dc temp } $line]} {
            lappend first_lines "op" "print all > $nodes"
            break
        }
        lappend first_lines $line
    }
    lappend first_lines ".endc" ".end"
    set first [file join $folder ${name}_first.sp]
    kadrix::write_lines $first [list [string range $text 0 [expr {$control - 1}]] {*}$first_lines]
    set log [file join $folder ${name}_first.log]
    puts "running ${name}_first: the first point of code [lindex $load 0]"
    set status [catch {exec {*}[kadrix::timed_ngspice [list -b -o $log $first] [file rootname $first].cpu]} message]
    kadrix::check_run ${name}_first $log $status
    if {![file readable $nodes]} {
        error "the first point of $name wrote no node voltages to $nodes"
    }
    set nodeset {}
    foreach line [split [kadrix::read_text $nodes] "\n"] {
        if {[regexp {^([A-Za-z0-9_.\[\]]+) = ([-+0-9.eE]+)$} [string trim $line] -> node value]} {
            lappend nodeset ".nodeset v($node)=$value"
        }
    }
    if {[llength $nodeset] < 10} {
        error "the first point of $name gave only [llength $nodeset] node voltages in $nodes"
    }
    set second [regsub -line {^\.nodeset .*$} $text [string map {\\ \\\\ & \\&} [join $nodeset "\n"]]]
    set deck [file join $folder ${name}_nodes.sp]
    kadrix::write_lines $deck [list $second]
    set log [file join $folder ${name}_nodes.log]
    set data [file join $folder ${name}_code[lindex $load 0].txt]
    set second_data [file join $folder ${name}_nodes_code[lindex $load 0].txt]
    set second [string map [list $data $second_data] $second]
    kadrix::write_lines $deck [list $second]
    puts "running ${name}_nodes: [llength $nodeset] nodes set"
    set status [catch {exec {*}[kadrix::timed_ngspice [list -b -o $log $deck] [file rootname $deck].cpu]} message]
    kadrix::check_run ${name}_nodes $log $status
    set points {}
    foreach point [kadrix::parse_dc_points $log [dict create [lindex $load 0] $second_data] $temperatures] {
        foreach temperature $wanted {
            if {abs([lindex $point 0] - $temperature) < 1e-6} {
                lappend points $point
            }
        }
    }
    if {[llength $points] != [llength $wanted]} {
        error "the sweep of $name from its first point holds [llength $points] of the [llength $wanted] temperatures wanted"
    }
    return $points
}

proc kadrix::run_dc_deck {folder name vdd loads temperatures guess} {
    set deck [kadrix::dc_deck $folder $name $vdd $loads $temperatures $guess]
    set log [file join $folder $name.log]
    puts "running $name: [llength $loads] temperature sweeps"
    set status [catch {exec {*}[kadrix::timed_ngspice [list -b -o $log $deck] [file rootname $deck].cpu]} message]
    if {$status != 0} {
        puts "ngspice: $message"
    }
    kadrix::check_run $name $log $status
    set data_files [dict create]
    foreach load $loads {
        set code [lindex $load 0]
        dict set data_files $code [file join $folder ${name}_code$code.txt]
    }
    if {[catch {kadrix::parse_dc_points $log $data_files $temperatures} points options]} {
        if {[lrange [dict get $options -errorcode] 0 1] ne {KADRIX STEPPING}} {
            error $points [dict get $options -errorinfo] [dict get $options -errorcode]
        }
        set failed [lindex [dict get $options -errorcode] 2]
        set good [kadrix::parse_dc_points $log $data_files $temperatures $failed]
        return [list retry $good $failed $points]
    }
    return $points
}

# Fit ln(I) of one ring's runs against va and temperature, for its load
proc kadrix::ring_current_fit {points} {
    set rows {}
    set targets {}
    foreach point $points {
        lassign $point temperature va frequency current
        set vt [kadrix::thermal_voltage $temperature]
        lappend rows [list 1.0 [expr {$va / $vt}] [expr {1.0 / $vt}] [expr {log(($temperature + 273.15) / 300.15)}]]
        lappend targets [expr {log($current)}]
    }
    return [kadrix::least_squares $rows $targets]
}

proc kadrix::ring_load {terms va temperature} {
    lassign $terms constant slope offset power
    set vt [kadrix::thermal_voltage $temperature]
    set current [expr {exp($constant + $slope * $va / $vt + $offset / $vt + $power * log(($temperature + 273.15) / 300.15))}]
    return [expr {$va / $current}]
}

# Charge that each ring draws from va in one period, per volt of va
# A ring's load is then 1/(C*f). The values lie between those of the nominal
# full runs at tt and ff (ref 131 and 120 fF, sen 121 and 108 fF); a load
# 10 % off moves Va/Vb by about 0.01 %.
proc kadrix::ring_charge_per_volt {ring} {
    switch -- $ring {
        ref { return 125e-15 }
        sen { return 115e-15 }
        default { error "ring '$ring' is neither ref nor sen" }
    }
}

# Temperature terms {r tc1 tc2} of a load from its resistance at each temperature
proc kadrix::load_terms {temperatures resistances what} {
    lassign [kadrix::fit_quadratic $temperatures $resistances $what] resistance slope curvature
    if {$resistance <= 0} {
        error "$what comes to [format %.4g $resistance] Ohm at 27 C, not a positive resistance"
    }
    return [list $resistance [expr {$slope / $resistance}] [expr {$curvature / $resistance}]]
}

# Ring loads of every code from a parameter set, for a sweep before the rings run
proc kadrix::base_loads {base temperatures} {
    set loads {}
    for {set code 0} {$code < 8} {incr code} {
        set terms {}
        foreach ring {ref sen} {
            set resistances {}
            foreach temperature $temperatures {
                set va [kadrix::model_va $base $ring $code $temperature]
                set frequency [kadrix::model_frequency $base $ring $va $temperature]
                lappend resistances [expr {1.0 / ([kadrix::ring_charge_per_volt $ring] * $frequency)}]
            }
            lappend terms [kadrix::load_terms $temperatures $resistances "load of ring $ring at code $code"]
        }
        lappend loads [list $code {*}$terms]
    }
    return $loads
}

# Nodeset of a sweep from the top temperature of earlier points at code 3
proc kadrix::dc_guess_from {points} {
    set top [lindex [lsort -real -decreasing [lmap point $points {lindex $point 0}]] 0]
    foreach point $points {
        lassign $point temperature code vb va_ref va_sen
        if {$temperature == $top && $code == 3} {
            return [dict create vb $vb va_ref $va_ref va_sen $va_sen]
        }
    }
    error "no point at code 3 to start the next sweep from"
}

# Tell whether the header draws mismatch
proc kadrix::header_has_mismatch {} {
    return [regexp {_mismatch} [kadrix::read_text [kadrix::env_value SIGNOFF_HEADER]]]
}

# Run the block decks of one corner and return the raw readings
# The lean plan takes its sweep's ring loads and first guess from base, the
# parameter set of the nominal full fit at the same corner.
proc kadrix::block_runs {folder plan {base {}}} {
    set settings [kadrix::block_plan $plan]
    set temperatures [dict get $settings dc_temperatures]
    set first_codes [dict get $settings first_codes]
    if {$first_codes eq {} && $base eq {}} {
        error "the $plan plan sweeps once with the ring loads of a base parameter set, and none was given"
    }
    set vdd [kadrix::env_value SIGNOFF_VDD]
    set process [kadrix::env_value SIGNOFF_PROCESS]
    kadrix::prepare_run_folder $folder
    set cpu [dict create]

    # Find the rings' va: a first sweep, or the only sweep with loads from the base
    if {$first_codes ne {}} {
        set first {}
        foreach code $first_codes {
            lappend first [list $code {80e6 0 0} {80e6 0 0}]
        }
        set guess [kadrix::run_dc $folder dc_first $vdd $first $temperatures [kadrix::dc_guess $process]]
        dict set cpu dc_first [kadrix::cpu_seconds [file join $folder dc_first.cpu]]
    } else {
        kadrix::check_params $base "base parameter set"
        set top [lindex [lsort -real -decreasing $temperatures] 0]
        set start [dict create vb [kadrix::model_vb $base $top] \
            va_ref [kadrix::model_va $base ref 3 $top] va_sen [kadrix::model_va $base sen 0 $top]]
        set loads [kadrix::base_loads $base $temperatures]
        set dc [kadrix::run_dc $folder dc_loaded $vdd $loads $temperatures $start]
        dict set cpu dc_loaded [kadrix::cpu_seconds [file join $folder dc_loaded.cpu]]
        set guess $dc
    }
    foreach point $guess {
        lassign $point temperature code vb va_ref va_sen
        dict set va_of ref $temperature $code $va_ref
        dict set va_of sen $temperature $va_sen
    }

    # List the ring decks
    set jobs {}
    foreach deck [dict get $settings ring_decks] {
        set temperature [dict get $deck temperature]
        set code [dict get $deck ref_code]
        set rings [dict create ref [expr {[dict get $deck ref_share] * [dict get $va_of ref $temperature $code]}]]
        set name [format "rings_%sc_code%d_%s" $temperature $code [string map {. p} [dict get $deck ref_share]]]
        if {[dict exists $deck sen_share]} {
            dict set rings sen [expr {[dict get $deck sen_share] * [dict get $va_of sen $temperature]}]
            append name _sen_[string map {. p} [dict get $deck sen_share]]
        }
        set job [dict create name $name temperature $temperature rings $rings use [dict get $deck use] \
            periods [dict get $settings periods]]
        if {$base ne {}} {
            dict set job base $base
        }
        lappend jobs $job
    }

    # Repeat one reference point under mismatch in a deck without the sensor ring
    set repeat {}
    if {[kadrix::header_has_mismatch]} {
        set original [lindex $jobs [dict get $settings repeat]]
        set repeat $original
        dict set repeat name [dict get $original name]_repeat
        dict set repeat rings [dict create ref [dict get $original rings ref]]
        dict set repeat use repeat
        lappend jobs $repeat
    }

    # Run the rings
    set results [kadrix::run_ring_jobs $folder $jobs $vdd $process]
    set points [dict create ref {} sen {}]
    set held [dict create]
    foreach job $jobs {
        set name [dict get $job name]
        dict set cpu $name [dict get $results $name cpu_seconds]
        if {[file exists [file join $folder ${name}_short.cpu]]} {
            dict set cpu ${name}_short [kadrix::cpu_seconds [file join $folder ${name}_short.cpu]]
        }
        dict for {ring reading} [dict get $results $name rings] {
            set point [list [dict get $job temperature] [dict get $job rings $ring] [dict get $reading frequency] [dict get $reading current]]
            switch -- [dict get $job use] {
                fit { dict lappend points $ring $point }
                held_out { dict lappend held $ring $point }
            }
        }
    }

    # Sweep again, each regulator loaded by its ring
    if {$first_codes ne {}} {
        set current_fits [dict create ref [kadrix::ring_current_fit [dict get $points ref]] \
            sen [kadrix::ring_current_fit [dict get $points sen]]]
        set loads {}
        for {set code 0} {$code < 8} {incr code} {
            set terms {}
            foreach ring {ref sen} {
                set resistances {}
                foreach temperature $temperatures {
                    if {$ring eq "sen"} {
                        set va [dict get $va_of sen $temperature]
                    } else {
                        # Scale code 3's va by the nominal alpha step for the codes not swept yet
                        set va [expr {[dict get $va_of ref $temperature 3] * (1.0732 + 0.0197 * $code) / (1.0732 + 0.0197 * 3)}]
                    }
                    lappend resistances [kadrix::ring_load [dict get $current_fits $ring] $va $temperature]
                }
                lappend terms [kadrix::load_terms $temperatures $resistances "load of ring $ring at code $code"]
            }
            lappend loads [list $code {*}$terms]
        }
        set dc [kadrix::run_dc $folder dc_loaded $vdd $loads $temperatures [kadrix::dc_guess_from $guess]]
        dict set cpu dc_loaded [kadrix::cpu_seconds [file join $folder dc_loaded.cpu]]
    }

    set readings [dict create corner [kadrix::env_value SIGNOFF_CORNER] plan $plan vdd $vdd \
        dc $dc ring $points held_out $held loads $loads cpu $cpu]
    if {$repeat ne {}} {
        set original [lindex $jobs [dict get $settings repeat]]
        dict set readings repeat [list [dict get $original name] \
            [dict get $results [dict get $original name] rings ref frequency] \
            [dict get $results [dict get $repeat name] rings ref frequency]]
    }
    return $readings
}
