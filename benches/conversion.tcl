# KADRIX conversion bench
source [file join [file dirname [info script]] .. scripts kadrix_bench.tcl]

# Link the logic image under a lower-case name, because ngspice lowers the
# case of a path in sim_args.
set image [file join $root build cosim kadrix_ctrl.vvp]
if {![file readable $image]} {
    error "no co-simulation image at $image, run make cosim first"
}
kadrix::prepare_run_folder $folder
file delete -force [file join $folder kadrix_ctrl.vvp]
file link -symbolic [file join $folder kadrix_ctrl.vvp] $image

# Write one deck for each end of the range
# Each transient stops as soon as done rises, since code is stable by then.
# A tight deck, named NAME_tight, keeps the configuration's tolerances.
proc conversion_deck {folder root temperature tolerance} {
    set suffix [expr {$tolerance eq "tight" ? "_tight" : ""}]
    set deck [file join $folder conversion_${temperature}c${suffix}.sp]
    set handle [open $deck w]
    puts $handle "* KADRIX conversion at $temperature C"
    puts $handle [kadrix::deck_includes]
    puts $handle ".include [file join $root benches lib kadrix_ctrl_cosim.spice]"
    puts $handle ".model kadrix_ctrl_logic d_cosim simulation=\"ivlng\" sim_args=\[\"./kadrix_ctrl.vvp\"\]"
    puts $handle ".temp $temperature"
    puts $handle [kadrix::macro_lines]
    puts $handle [kadrix::read_text [file join $root benches lib conversion_fixture.inc]]
    puts $handle [kadrix::transient_options $tolerance]
    puts $handle [string map [list @MAX_STEP@ [kadrix::max_step $tolerance]] {.control
stop when v(done) > 0.5
stop when time > 200u
stop when time > 400u
stop when time > 600u
stop when time > 800u
stop when time > 1000u
stop when time > 1200u
stop when time > 1400u
stop when time > 1600u
stop when time > 1800u
stop when time > 2000u
stop when time > 2500u
stop when time > 3000u
stop when time > 4000u
stop when time > 5000u

* Save after the stops, since stops and saves share one numbering that delete uses
save done clk_ref clk_sen code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
tran 0.2u 6m 0 @MAX_STEP@ uic

* Report progress at each time stop until done rises or the run ends
* A time stop fires at every later step too, so each one is deleted once met.
* Leave the loop when a resume gains no time, as after a step-size stop.
let last = length(time) - 1
let reached = time[last]
let run_end = 5999e-6
let stop_number = 2
while (v(done)[last] < 0.5) and (reached < run_end)
  let reached_us = reached*1e6
  echo "progress $&reached_us"
  delete $&stop_number
  let stop_number = stop_number + 1
  let before = reached
  resume
  let last = length(time) - 1
  let reached = time[last]
  if reached le before
    echo "stalled at $&reached_us us"
    let run_end = 0
  end
end
let code = 0
let weight = 1
foreach node code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
  let code = code + weight * (v($node)[last] gt 0.5)
  let weight = weight * 2
end
let done_at = -1
meas tran done_at when v(done)=0.5 rise=1
let finished = (v(done)[last] gt 0.5) and (done_at gt 0)
if finished
  let done_us = done_at*1e6
  echo "result done_us $&done_us"
  echo "result code $&code"
else
  echo "result none"
end
.endc
.end}]
    close $handle
    return $deck
}

# Run both conversions side by side inside the run folder, where the
# co-simulation finds its image by the relative path of sim_args
# A run that stops with "timestep too small" starts again at once with the
# configuration's tolerances.
proc start_conversion {folder root temperature tolerance} {
    global running logs
    set deck [conversion_deck $folder $root $temperature $tolerance]
    set log_path [file rootname $deck].log
    dict set logs $temperature $log_path
    set log [open $log_path w]
    set channel [open |[kadrix::timed_ngspice [list -b $deck] [file rootname $deck].cpu] r]
    fconfigure $channel -blocking 0 -buffering line
    fileevent $channel readable [list conversion_line $channel $log $temperature $tolerance]
    puts "running the conversion at $temperature C ([file tail $deck])"
    incr running
}

# Copy each line to its log and print the progress lines as they come
proc conversion_line {channel log temperature tolerance} {
    global running status logs folder root
    if {[gets $channel line] >= 0} {
        puts $log $line
        if {[regexp {^progress ([0-9.eE+-]+)} $line -> reached]} {
            puts [format "conversion at %d C: %.0f us simulated" $temperature $reached]
        }
        return
    }
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    close $log
    if {$tolerance eq "loose" && [kadrix::stopped_early [dict get $logs $temperature]]} {
        puts "rerunning the conversion at $temperature C with the configuration's tolerances: timestep too small, see [dict get $logs $temperature]"
        if {[catch {start_conversion $folder $root $temperature tight} message]} {
            puts "the rerun at $temperature C did not start: $message"
            dict set status $temperature 1
        }
    } else {
        dict set status $temperature $failed
    }
    incr running -1
}

cd $folder
set running 0
set status [dict create]
set logs [dict create]
# Start the typical deck at 0 C tight
# Loose, it stopped at 752.8 us in the CI runs of commits 2703057 and
# 33a3470 alike and ran again tight, which cost 7 to 10 CPU-minutes.
set process [kadrix::env_value SIGNOFF_PROCESS]
foreach temperature {0 70} {
    set tolerance [expr {$process eq "tt" && $temperature == 0 ? "tight" : "loose"}]
    start_conversion $folder $root $temperature $tolerance
}
while {$running > 0} {
    vwait running
}
dict for {temperature failed} $status {
    if {$failed} {
        error "ngspice exited with an error at $temperature C, see [dict get $logs $temperature]"
    }
}

# Read each code and the time done rose
set codes {}
foreach temperature {0 70} {
    set text [kadrix::read_text [dict get $logs $temperature]]
    # The run is meant to be interrupted by its stop condition, and by nothing else
    if {[regexp -nocase {timestep too small} $text]
        || ([regexp -nocase {simulation interrupted} $text] && ![regexp {condition met: stop} $text])} {
        error "ngspice stopped early at $temperature C"
    }
    if {![regexp -line {^result code (\d+)$} $text -> code] || ![regexp -line {^result done_us ([0-9.eE+-]+)$} $text -> done_us]} {
        error "no finished conversion at $temperature C"
    }
    dict set codes $temperature $code
    puts [format "done_%dc_us = %.1f" $temperature $done_us]
    puts "code_${temperature}c = $code"
}
puts "code_rise = [expr {[dict get $codes 70] - [dict get $codes 0]}]"
