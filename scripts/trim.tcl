# KADRIX trim from tester readings
source [file join [file dirname [file normalize [info script]]] kadrix_trim.tcl]

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: tclsh scripts/trim.tcl READINGS NCOUNT ?C2?"
    exit 2
}
lassign $argv path ncount c2

# Read and trim, rejecting the part on any bad reading
puts "Trimming from $path at Ncount $ncount"
if {[catch {
    set readings [kadrix::trim::read_readings $path]
    puts "Read [llength $readings] readings"
    if {$c2 eq {}} {
        set result [kadrix::trim::compute $readings $ncount]
    } else {
        set result [kadrix::trim::compute $readings $ncount $c2]
    }
} message]} {
    puts stderr "trim rejected: $message"
    exit 1
}

# Print the words
set scale $kadrix::trim::word_scale
set offset [dict get $result offset]
set slope [dict get $result slope]
set offset_hex [format 0x%05X [expr {$offset & ((1 << $kadrix::trim::offset_bits) - 1)}]]
set slope_hex [format 0x%05X $slope]
set row "%-14s %-10s %-9s %s"
puts [format $row Field Decimal Hex Value]
puts [format $row "kept code" [dict get $result code] [format 0x%X [dict get $result code]] \
    [format "%+.2f %% f_ref change" [expr {100.0 * [dict get $result change]}]]]
puts [format $row "offset word" $offset $offset_hex [format "%.4f C" [expr {double($offset) / $scale}]]]
puts [format $row "slope word" $slope $slope_hex [format "%.4f C per unit ratio" [expr {double($slope) / $scale}]]]

# Print the kept code's ratio codes
puts [format "%-14s %s" Insertion "Ratio code"]
foreach insertion [dict get $result insertions] ratio_code [dict get $result ratio_codes] {
    puts [format "%-14s %s" "[format %g $insertion] C" $ratio_code]
}
