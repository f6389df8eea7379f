# KADRIX command bench set-up
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts kadrix_measure.tcl]
source [file join $root scripts kadrix_sim.tcl]
source [file join $root scripts kadrix_search.tcl]

set vdd [kadrix::env_value SIGNOFF_VDD]
set folder [kadrix::env_value SIGNOFF_DIR]
fconfigure stdout -buffering line
kadrix::set_search_timing [kadrix::env_value SIGNOFF_PROCESS]

# Say which core the decks simulate
if {[kadrix::core_source] eq "netlist"} {
    puts "kadrix_core: from the netlist that signoff supplies"
} else {
    puts "kadrix_core: from [kadrix::core_source]"
}
