# KADRIX layout drawing procedures

set grid 0.005

# Paint on the 5 nm grid
proc snap {v} { expr {round($v / $::grid) * $::grid} }

proc rect {layer x1 y1 x2 y2} {
    set a [snap [expr {min($x1, $x2)}]]; set b [snap [expr {min($y1, $y2)}]]
    set c [snap [expr {max($x1, $x2)}]]; set d [snap [expr {max($y1, $y2)}]]
    box values ${a}um ${b}um ${c}um ${d}um
    paint $layer
}

# Paint a square pad
proc pad {layer x y h} { rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}] }

# Paint a via with its two metal pads
proc via {n x y} {
    pad via$n $x $y 0.1
    pad metal$n $x $y 0.15
    pad metal[expr {$n + 1}] $x $y 0.15
}

# Paint straight wires
proc vwire {layer x y1 y2 {h 0.1}} { rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2 }
proc hwire {layer y x1 x2 {h 0.15}} { rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}] }

# Measure each device shape once in a scratch cell
# Extra generator options, if any, come last; the cell named by top_cell is
# loaded again afterwards.
proc measure {type w l {options {}}} {
    set key "$type $w $l $options"
    if {[info exists ::shape($key)]} { return $::shape($key) }
    load scratch
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::$type probe w $w l $l nf 1 guard 0 viasrc 0 viadrn 0 topc 1 botc 0 {*}$options
    select cell probe
    set bb [box values]
    set info [list width [lindex $bb 2] height [lindex $bb 3]]
    foreach terminal {D G S} {
        findlabel probe/$terminal
        set b [box values]
        lappend info ${terminal}x [lindex $b 0] ${terminal}y [lindex $b 1]
    }
    select cell probe
    delete
    load $::top_cell
    set ::shape($key) $info
    return $info
}
