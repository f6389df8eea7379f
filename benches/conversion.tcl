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
proc conversion_deck {folder root temperature} {
    set deck [file join $folder conversion_${temperature}c.sp]
    set handle [open $deck w]
    puts $handle "* KADRIX conversion at $temperature C"
    puts $handle [kadrix::deck_includes]
    puts $handle ".include [file join $root benches lib kadrix_ctrl_cosim.spice]"
    puts $handle ".model kadrix_ctrl_logic d_cosim simulation=\"ivlng\" sim_args=\[\"./kadrix_ctrl.vvp\"\]"
    puts $handle ".temp $temperature"
    puts $handle [kadrix::read_text [file join $root benches lib conversion_fixture.inc]]
    puts $handle {.control
save done clk_ref clk_sen code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 code12 code13 code14 code15 code16 code17 code18 code19
stop when v(done) > 0.5
tran 0.2u 6m 0 0.5u uic
let last = length(time) - 1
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
.end}
    close $handle
    return $deck
}

# Run both conversions side by side inside the run folder, where the
# co-simulation finds its image by the relative path of sim_args
cd $folder
set running {}
foreach temperature {0 70} {
    set deck [conversion_deck $folder $root $temperature]
    set log [file join $folder conversion_${temperature}c.log]
    puts "running the conversion at $temperature C"
    lappend running [list $temperature $log [open "|ngspice -b -o [list $log] [list $deck] 2>@1" r]]
}
foreach entry $running {
    lassign $entry temperature log channel
    read $channel
    if {[catch {close $channel}]} {
        error "ngspice exited with an error at $temperature C, see $log"
    }
}

# Read each code and the time done rose
set codes {}
foreach temperature {0 70} {
    set text [kadrix::read_text [file join $folder conversion_${temperature}c.log]]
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
