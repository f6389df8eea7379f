# KADRIX level shifter layout

set top_cell kadrix_ls
source [file join [file dirname [info script]] paint.tcl]

# Lift the gate contact of a mid-length gate
# Where it is placed, its Metal1 comes within 0.173 um of the drain and
# source Metal1 corners (M1.b) for lengths near 0.5 um.
proc gate_shape {l} { expr {$l > 0.3 && $l < 0.8 ? {gate_to_polycont 0.3} : {}} }

# Measure a device with its gate contact placed as drawn
proc shape {type w l} { measure $type $w $l [gate_shape $l] }

# Rows from left to right: segments of one bulk, each a list of items
# Each row has its tap strip below it, with channel C0 below row 1, C1
# between the rows and C2 above row 2. Drains and sources drop on Metal2
# stubs into the channel below their row, gates rise into the channel above,
# and channel tracks are Metal1. A device is "type w l left right gate"; a
# feed, "f net", is a Metal2 column that carries a net through its row. The
# strip says where the tap strip's own stub goes: none, down, up or both.
set feed_w 0.6
set gap 0.4
set well_gap 3.0
set rows {
    1 {
        vss none {
            n 0.15 0.13 vss sharp1 in
            f sharp1
            n 0.15 0.13 vss sharp2 sharp1
            f sharp2
            n 0.15 0.13 vss sharp3 sharp2
            f sharp3
            n 0.15 0.5 vss latch sharp3
            n 0.15 0.13 latch vss en_n
            f latch
            n 0.15 0.5 vss latch_b sharp2
            f latch_b
            n 0.15 0.13 vss en_n en
            f en_n
            n 0.15 0.13 vss out sharp_out
            f out
            f sharp_out
            n 0.15 0.13 sharp_out starve_n latch
            n 0.15 10 starve_n vss vdd
        }
        vdd up {
            p 0.15 10 vdd limit1 va
            p 0.15 10 limit1 limit2 va
            p 0.15 10 limit2 limit3 va
            f limit3
        }
    }
    2 {
        va both {
            f in
            p 0.15 0.5 va sharp1 in
            f sharp1
            p 0.15 0.5 va sharp2 sharp1
            f sharp2
            p 0.15 0.5 va sharp3 sharp2
        }
        vdd down {
            f latch_b
            p 0.15 0.5 latch_b tail latch
            p 0.15 0.5 tail latch latch_b
            f latch
            p 0.15 1 en_n vdd en
            f en
            p 0.15 0.13 out vdd sharp_out
            f sharp_out
            p 0.15 0.13 sharp_out starve_p latch
            p 0.15 10 starve_p vdd va
            p 0.15 10 tail limit5 va
            p 0.15 10 limit5 limit4 va
            p 0.15 10 limit4 limit3 va
        }
    }
}
set below_channel {1 C0 2 C1}
set above_channel {1 C1 2 C2}

load kadrix_ls

# Plan the rows and channels
# Where a gate of row 1 and a drain of row 2 meet in C1 in both orders, the
# tracks cannot be stacked, so row 2 is shifted until they can.
set plan {
# Place the items of each row
puts "kadrix_ls: planning"
set placed {}
foreach {row segs} $rows {
    set x [expr {$row == 2 ? $offset : 0}]
    set first_seg 1
    foreach {bulk strip items} $segs {
        if {!$first_seg} { set x [expr {$x + $well_gap - $gap}] }
        set first_seg 0
        set seg_first $x
        set list {}
        for {set i 0} {$i < [llength $items]} {} {
            if {[lindex $items $i] eq "f"} {
                lappend list [list f [snap $x] [lindex $items [expr {$i + 1}]]]
                set x [expr {$x + $feed_w + $gap}]
                incr i 2
            } else {
                lassign [lrange $items $i [expr {$i + 5}]] type w l left right gate
                set model [expr {$type eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
                set info [shape $model $w $l]
                lappend list [list d [snap $x] $model $w $l $left $right $gate]
                set x [expr {$x + [dict get $info width] + $gap}]
                incr i 6
            }
        }
        lappend placed [list $row $bulk $strip [snap $seg_first] [snap [expr {$x - $gap}]] $list]
    }
}

# Collect the stubs: channel, side (below: from the row under the channel),
# net, x and the kind of start
set stubs {}
set straps {}
foreach seg $placed {
    lassign $seg row bulk strip first last list
    set cb [dict get $below_channel $row]
    set ca [dict get $above_channel $row]
    if {$strip in {down both}} { lappend stubs [list $cb above $bulk [expr {$first - 0.6}] $row strip] }
    if {$strip in {up both}} { lappend stubs [list $ca below $bulk [expr {$first - 0.6}] $row strip] }
    set previous {}
    foreach item $list {
        if {[lindex $item 0] eq "f"} {
            lassign $item kind left netname
            set fx [expr {$left + $feed_w / 2}]
            lappend stubs [list $cb above $netname $fx $row feed]
            lappend stubs [list $ca below $netname $fx $row feed]
            set previous {}
            continue
        }
        lassign $item kind left model w l lnet rnet gnet
        set info [shape $model $w $l]
        set lx [expr {$left + [dict get $info Dx]}]
        set rx [expr {$left + [dict get $info Sx]}]
        set gx [expr {$left + [dict get $info Gx]}]
        foreach netname [list $lnet $rnet] tx [list $lx $rx] {
            if {$netname ne $bulk} { lappend stubs [list $cb above $netname $tx $row ds] }
        }
        lappend stubs [list $ca below $gnet $gx $row [list gate [dict get $info Gy]]]
        if {$previous ne "" && [lindex $previous 1] eq $lnet && $lnet ne $bulk} {
            lappend straps [list $row [lindex $previous 0] $lx $lnet]
        }
        set previous [list $rx $rnet]
    }
}

# Drop nets that only join two strapped neighbours
foreach s $stubs { dict incr count [lindex $s 2] }
set local {}
foreach s $straps {
    if {[dict get $count [lindex $s 3]] == 2} { lappend local [lindex $s 3] }
}
set routed {}
foreach s $stubs { if {[lindex $s 2] ni $local} { lappend routed $s } }

# Pack the tracks of each channel from the bottom
# A stub from below must end under any stub from above that comes within
# 0.65 um of it, so its net takes a lower track.
foreach channel {C0 C1 C2} {
    set spans {}
    foreach s $routed {
        lassign $s ch side netname x
        if {$ch ne $channel} continue
        if {![dict exists $spans $netname]} { dict set spans $netname [list $x $x] }
        lassign [dict get $spans $netname] a b
        dict set spans $netname [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    }
    set preds {}
    foreach netname [dict keys $spans] { dict set preds $netname {} }
    foreach s1 $routed {
        lassign $s1 ch1 side1 n1 x1
        if {$ch1 ne $channel || $side1 ne "below"} continue
        foreach s2 $routed {
            lassign $s2 ch2 side2 n2 x2
            if {$ch2 ne $channel || $side2 ne "above" || $n1 eq $n2} continue
            if {abs($x1 - $x2) < 0.65} { dict lappend preds $n2 $n1 }
        }
    }
    set remaining [dict keys $spans]
    set t 0
    while {[llength $remaining] > 0} {
        set ready {}
        foreach netname $remaining {
            set ok 1
            foreach p [dict get $preds $netname] {
                if {![info exists track_of($channel,$p)] || $track_of($channel,$p) >= $t} { set ok 0 }
            }
            if {$ok} { lappend ready [list $netname {*}[dict get $spans $netname]] }
        }
        if {[llength $ready] == 0} { error "cyclic: channel $channel among $remaining" }
        set end -1e9
        foreach item [lsort -real -index 1 $ready] {
            lassign $item netname a b
            if {$a < $end + 0.9} continue
            set track_of($channel,$netname) $t
            set end $b
            set remaining [lsearch -all -inline -not -exact $remaining $netname]
        }
        incr t
    }
    set tracks($channel) $t
    set span_of($channel) $spans
}

}
foreach offset {0 0.2 0.4 0.6 0.8 1.0 1.2 1.4 1.6 1.8 2.0 2.2 2.4 2.6 2.8 3.0} {
    foreach v {placed stubs straps count local routed spans preds tracks span_of track_of} { catch {unset $v} }
    if {![catch {eval $plan} message]} break
    if {![string match cyclic* $message]} { error $message }
    puts "kadrix_ls: row 2 at $offset um: $message"
}
if {[info exists message] && [string match cyclic* $message]} { error "no row 2 offset stacks the channels" }
puts "kadrix_ls: row 2 shifted by $offset um"

# Stack channels and rows
proc row_height {row} {
    set h 0
    foreach seg $::placed {
        if {[lindex $seg 0] != $row} continue
        foreach item [lindex $seg 5] {
            if {[lindex $item 0] eq "f"} continue
            lassign $item kind left model w l
            set h [expr {max($h, [dict get [shape $model $w $l] height])}]
        }
    }
    return $h
}
set base(C0) 0
set row_base(1) [snap [expr {$base(C0) + 0.6 * ($tracks(C0) - 1) + 1.5}]]
set base(C1) [snap [expr {$row_base(1) + [row_height 1] + 0.6}]]
set row_base(2) [snap [expr {max($base(C1) + 0.6 * ($tracks(C1) - 1) + 1.5, $row_base(1) + [row_height 1] + 0.35 + 2.2 + 1.4)}]]
set base(C2) [snap [expr {$row_base(2) + [row_height 2] + 0.6}]]
proc track_y {channel netname} { snap [expr {$::base($channel) + 0.6 * $::track_of($channel,$netname)}] }

# Draw the devices, their drops, tap strips and wells
puts "kadrix_ls: drawing rows"
set index 0
foreach seg $placed {
    lassign $seg row bulk strip first last list
    set y0 $row_base($row)
    set yv [expr {$y0 - 0.35}]
    set pmos 0
    foreach item $list {
        if {[lindex $item 0] eq "f"} continue
        lassign $item kind left model w l lnet rnet gnet
        if {$model eq "sg13_lv_pmos"} { set pmos 1 }
        box values [format %.3fum $left] [format %.3fum $y0] [format %.3fum $left] [format %.3fum $y0]
        magic::gencell sg13g2::$model m[incr index] w $w l $l nf 1 guard 0 viasrc 0 viadrn 0 topc 1 botc 0 {*}[gate_shape $l]
        set info [shape $model $w $l]
        foreach terminal {D S} netname [list $lnet $rnet] {
            set px [expr {$left + [dict get $info ${terminal}x]}]
            set top [expr {$y0 + [dict get $info ${terminal}y]}]
            if {$netname eq $bulk} {
                rect metal1 [expr {$px - 0.15}] [expr {$y0 - 0.85}] [expr {$px + 0.15}] $top
                continue
            }
            rect metal1 [expr {$px - 0.15}] [expr {$yv - 0.15}] [expr {$px + 0.15}] $top
            via 1 $px $yv
        }
    }
    set diff [expr {$pmos ? "nsubdiff" : "psubdiff"}]
    rect $diff [expr {$first - 0.9}] [expr {$y0 - 1.07}] [expr {$last + 0.3}] [expr {$y0 - 0.63}]
    rect ${diff}cont [expr {$first - 0.8}] [expr {$y0 - 0.93}] [expr {$last + 0.2}] [expr {$y0 - 0.77}]
    rect metal1 [expr {$first - 0.9}] [expr {$y0 - 1.0}] [expr {$last + 0.3}] [expr {$y0 - 0.7}]
    if {$strip ne "none"} { via 1 [expr {$first - 0.6}] [expr {$y0 - 0.85}] }
    if {$pmos} {
        rect nwell [expr {$first - 1.3}] [expr {$y0 - 1.4}] [expr {$last + 0.7}] [expr {$y0 + [row_height $row] + 0.35}]
    }
    set strip_of($bulk,$row) [list [expr {$first - 0.9}] [expr {$y0 - 0.85}]]
}
foreach s $straps {
    lassign $s row x1 x2
    hwire metal2 [expr {$row_base($row) - 0.35}] $x1 $x2
}

# Draw stubs and tracks
puts "kadrix_ls: drawing channels"
set vias {}
foreach s $routed {
    lassign $s channel side netname x row kind
    set ty [track_y $channel $netname]
    set y0 $row_base($row)
    if {$kind eq "feed"} {
        # A feed spans its row from the track below to the track above
        if {$side eq "below"} {
            set other [dict get $below_channel $row]
            vwire metal2 $x [expr {[track_y $other $netname] - 0.15}] [expr {$ty + 0.15}]
        }
    } elseif {$kind eq "strip"} {
        set y1 [expr {$y0 - 0.85}]
        if {$side eq "above"} { vwire metal2 $x [expr {$ty - 0.15}] $y1 } else { vwire metal2 $x $y1 [expr {$ty + 0.15}] }
    } elseif {$kind eq "ds"} {
        vwire metal2 $x [expr {$ty - 0.15}] [expr {$y0 - 0.35}]
    } else {
        vwire metal2 $x [expr {$y0 + [lindex $kind 1]}] [expr {$ty + 0.15}]
    }
    # Two stubs of a net that land close together share one via
    set near ""
    foreach vx [dict get [dict merge [dict create $channel,$netname {}] $vias] $channel,$netname] {
        if {abs($vx - $x) < 0.6} { set near $vx }
    }
    if {$near eq ""} {
        via 1 $x $ty
        dict lappend vias $channel,$netname $x
    } else {
        hwire metal2 $ty [expr {min($near, $x) - 0.15}] [expr {max($near, $x) + 0.15}]
    }
}
foreach channel {C0 C1 C2} {
    dict for {netname span} $span_of($channel) {
        lassign $span a b
        hwire metal1 [track_y $channel $netname] [expr {$a - 0.15}] [expr {max($b, $a + 0.3) + 0.15}]
    }
}

# Label the ports on Metal1, on a track or the tap strip
set port_index 0
foreach name {vdd vss va en in out} {
    set done 0
    foreach channel {C1 C2 C0} {
        if {[dict exists $span_of($channel) $name]} {
            set a [lindex [dict get $span_of($channel) $name] 0]
            set ty [track_y $channel $name]
            rect metal1 [expr {$a - 0.15}] [expr {$ty - 0.15}] [expr {$a + 0.15}] [expr {$ty + 0.15}]
            set done 1
            break
        }
    }
    if {!$done} {
        lassign $strip_of($name,1) sx sy
        rect metal1 $sx [expr {$sy - 0.15}] [expr {$sx + 0.3}] [expr {$sy + 0.15}]
    }
    label $name c metal1
    select area label
    port make [incr port_index]
}

# Write the GDS
select top cell
set bb [box values]
puts "kadrix_ls: [llength $routed] stubs, tracks C0 $tracks(C0) C1 $tracks(C1) C2 $tracks(C2), height [format %.2f [expr {$base(C2) + 0.6 * $tracks(C2)}]] um"
writeall force
gds write ../kadrix_ls.gds
quit -noprompt
