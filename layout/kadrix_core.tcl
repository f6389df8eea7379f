# KADRIX core layout

set top_cell kadrix_core
source [file join [file dirname [info script]] paint.tcl]
set pitch 0.6

# Name the nets of each block instance
proc net {block local} {
    if {[dict exists $::ports($block) $local]} { return [dict get $::ports($block) $local] }
    return "$block.$local"
}
set ports(bias) {vdd vdd vss vss en en ibias ibias vb vb nbias nbias run run}
set ports(ref) {vdd vdd vss vss en en vb vb nbias nbias trim0 trim0 trim1 trim1 trim2 trim2 unity vss va va_ref}
set ports(sen) {vdd vdd vss vss en en vb vb nbias nbias trim0 vss trim1 vss trim2 vss unity vdd va va_sen}
set ports(ring_ref) {va va_ref vss vss out osc_ref run run}
set ports(ring_sen) {va va_sen vss vss out osc_sen run run}

# List the regulator devices from the centre outward
# Each is type, w, l, inner pad, outer pad and gate. The input pair M1, M2 is
# split in halves in the order M1 M2 M2 M1. The en inverter and the va
# pull-down sit at the outer ends.
set reg_nmos {
    n 1 4 vss tail nbias
    n 5 2 mirror tail feedback
    n 5 2 tail pass_gate vb
    n 5 2 pass_gate tail vb
    n 5 2 tail mirror feedback
    n 0.15 0.13 trim0_n vss trim0
    n 0.15 0.13 vss trim1_n trim1
    n 0.15 0.13 trim2_n vss trim2
    n 0.15 0.13 vss unity_n unity
    n 0.15 0.13 tap0 pair0 trim0_n
    n 0.15 0.13 pair0 tap1 trim0
    n 0.15 0.13 tap2 pair1 trim0_n
    n 0.15 0.13 pair1 tap3 trim0
    n 0.15 0.13 tap4 pair2 trim0_n
    n 0.15 0.13 pair2 tap5 trim0
    n 0.15 0.13 tap6 pair3 trim0_n
    n 0.15 0.13 pair3 tap7 trim0
    n 0.15 0.13 pair0 half0 trim1_n
    n 0.15 0.13 half0 pair1 trim1
    n 0.15 0.13 pair2 half1 trim1_n
    n 0.15 0.13 half1 pair3 trim1
    n 0.15 0.13 half0 tap trim2_n
    n 0.15 0.13 tap half1 trim2
    n 0.15 0.13 tap feedback unity_n
    n 0.15 0.13 feedback va unity
    n 0.15 0.13 va vss en_n
    n 0.15 0.13 vss en_n en
}
set reg_pmos {
    p 1 4 mirror vdd mirror
    p 1 4 vdd pass_gate mirror
    p 0.15 8 pass_gate vdd en
    p 2.5 2 vdd va pass_gate
    p 0.15 1 trim0_n vdd trim0
    p 0.15 1 vdd trim1_n trim1
    p 0.15 1 trim2_n vdd trim2
    p 0.15 1 vdd unity_n unity
    p 0.15 1 vdd en_n en
}
# List the PMOS halves of the tap and tree switches
# They sit beside the rings, the tap switches in the ring PMOS row and the
# tree switches in the ring NMOS row, so the PMOS row fits over the field.
set reg_tap_pmos {
    p 0.15 0.13 tap0 pair0 trim0
    p 0.15 0.13 pair0 tap1 trim0_n
    p 0.15 0.13 tap2 pair1 trim0
    p 0.15 0.13 pair1 tap3 trim0_n
    p 0.15 0.13 tap4 pair2 trim0
    p 0.15 0.13 pair2 tap5 trim0_n
    p 0.15 0.13 tap6 pair3 trim0
    p 0.15 0.13 pair3 tap7 trim0_n
}
set reg_tree_pmos {
    p 0.15 0.13 pair0 half0 trim1
    p 0.15 0.13 half0 pair1 trim1_n
    p 0.15 0.13 pair2 half1 trim1
    p 0.15 0.13 half1 pair3 trim1_n
    p 0.15 0.13 half0 tap trim2
    p 0.15 0.13 tap half1 trim2_n
    p 0.15 0.13 tap feedback unity
    p 0.15 0.13 feedback va unity_n
}
# List the bias devices from left to right
set bias_nmos {
    n 0.15 0.13 vb vss en_b
    n 0.15 0.13 vss nbias en_b
    n 1 4 nbias vss nbias
    n 0.15 0.13 vss en_b en
    n 0.15 0.13 vss timer en_b
    n 0.15 2 timer_b vss timer
    n 0.15 0.13 vss run timer_b
}
set bias_pmos {
    p 1 4 ibias vdd ibias
    p 1 4 vdd mirror_vb ibias
    p 0.3 0.13 mirror_vb vb en_b
    p 0.3 0.13 nbias mirror_nbias en_b
    p 1 4 mirror_nbias vdd ibias
    p 0.3 0.13 vdd en_b en
    p 0.15 2 timer_b vdd timer
    p 0.5 8 vdd timer_mirror ibias
    p 0.3 0.13 timer_mirror timer en_b
    p 0.15 1 timer vdd timer_b
    p 0.3 0.13 vdd run timer_b
}
set bias_diode {
    p 0.5 5 vb vss vss
}

# List one ring inverter, three series devices from the rail outward
proc inverter {type in out stage} {
    if {$type eq "p"} { set rail va; set w 0.15; set l 0.8; set mid {p1 p2} } else { set rail vss; set w 0.15; set l 0.2; set mid {n1 n2} }
    if {$stage eq "dummy"} { set in $rail; set out $rail; set a $rail; set b $rail } else { set a ${stage}_[lindex $mid 0]; set b ${stage}_[lindex $mid 1] }
    return [list $type $w $l $rail $a $in $type $w $l $a $b $in $type $w $l $b $out $in]
}
# Turn a device list end for end
proc mirror {devices} {
    set result {}
    foreach {type w l inner outer gate} $devices { set result [linsert $result 0 $type $w $l $outer $inner $gate] }
    return $result
}
# List a ring row with a dummy inverter at each end, every dummy terminal on the rail
# The stages are folded in the order 1 5 2 4 3, so that no connection, the
# feedback included, passes more than one stage. Stages 3 to 5 are mirrored
# to put their outputs on the side of the stage they drive. Stage 1 carries
# the start cell in a fourth slot on its output side, where the PMOS from va
# and the NMOS between the stack and the output share one drain column.
set ring_groups {3 4 3 3 3 3 3}
proc ring {type} {
    set devices [inverter $type x x dummy]
    set inputs {stage1 out stage2 stage1 stage3 stage2 stage4 stage3 out stage4}
    foreach stage {stage1 out stage2 stage4 stage3} {
        set stage_devices [inverter $type [dict get $inputs $stage] $stage $stage]
        if {$stage in {stage3 stage4 out}} { set stage_devices [mirror $stage_devices] }
        if {$stage eq "stage1" && $type eq "p"} {
            lappend stage_devices p 0.15 0.8 va stage1 run
        } elseif {$stage eq "stage1"} {
            lset stage_devices 16 stage1_n3
            lappend stage_devices n 0.15 0.2 stage1_n3 stage1 run
        }
        lappend devices {*}$stage_devices
    }
    lappend devices {*}[inverter $type x x dummy]
    return $devices
}

# Place a segment of devices on one well
# With a pitch, each device sits centred in a slot of that width, and each
# group of devices is followed by a spread. A list of group sizes sets each
# group in turn.
proc segment {row block bulk devices x0 dir {pitch 0} {group 1} {spread 0}} {
    set x $x0
    set placed {}
    set count 0
    set ends {}
    if {[llength $group] > 1} {
        set total 0
        foreach size $group { lappend ends [incr total $size] }
    }
    foreach {type w l inner outer gate} $devices {
        set model [expr {$type eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
        set info [measure $model $w $l]
        set width [dict get $info width]
        if {$pitch > 0} {
            set left [expr {$x + ($pitch - $::gap - $width) / 2}]; set x [expr {$x + $pitch}]
            incr count
            if {[llength $ends] ? $count in $ends : $count % $group == 0} { set x [expr {$x + $spread}] }
            set nets [list [net $block $inner] [net $block $outer]]
        } elseif {$dir > 0} {
            set left $x; set x [expr {$x + $width + $::gap}]
            set nets [list [net $block $inner] [net $block $outer]]
        } else {
            set left [expr {$x - $width}]; set x [expr {$left - $::gap}]
            set nets [list [net $block $outer] [net $block $inner]]
        }
        lappend placed [list $model $w $l [snap $left] {*}$nets [net $block $gate]]
    }
    set placed [lsort -real -index 3 $placed]
    lappend ::segments($row) [list [net $block $bulk] $placed $block]
    return [expr {abs($x - $x0) - $::gap}]
}

# Add up the width of a device list
proc span {devices} {
    set total 0
    foreach {type w l inner outer gate} $devices {
        set model [expr {$type eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
        set total [expr {$total + [dict get [measure $model $w $l] width] + $::gap}]
    }
    return [expr {$total - $::gap}]
}

set gap 0.4
set well_gap 3.0
load kadrix_core

# Plan the transistor rows
puts "kadrix_core: planning rows"
foreach row {nmos pmos ring_nmos ring_pmos} { set segments($row) {} }
set bias_n [span $bias_nmos]
segment nmos bias vss $bias_nmos [expr {-$bias_n / 2}] 1
set bias_p [span $bias_pmos]
set bias_d [span $bias_diode]
set bias_left [expr {-($bias_p + $well_gap + $bias_d) / 2}]
segment pmos bias vdd $bias_pmos $bias_left 1
segment pmos bias vb $bias_diode [expr {$bias_left + $bias_p + $well_gap}] 1
set edge_n [expr {$bias_n / 2 + $well_gap}]
set edge_p [expr {($bias_p + $well_gap + $bias_d) / 2 + $well_gap}]
segment nmos ref vss $reg_nmos [expr {-$edge_n}] -1
segment nmos sen vss $reg_nmos $edge_n 1
segment pmos ref vdd $reg_pmos [expr {-$edge_p}] -1
segment pmos sen vdd $reg_pmos $edge_p 1
set ring_p [ring p]
set ring_n [ring n]

# Align the ring rows device by device
# Both rows share one pitch, so each stage node runs on one Metal2 column
# through both rows, over the drain of its PMOS driver. The pitch leaves
# 0.26 um between neighbouring PMOS drain pads, enough for Activ and Metal1.
# Stages sit 1.2 um further apart, because the folded order puts two drain
# columns at some stage boundaries, and closer columns couple the nodes.
set ring_shape [measure sg13_lv_pmos 0.15 0.8]
set ring_cell [dict get $ring_shape width]
set ring_drain [expr {[dict get $ring_shape Sx] - [dict get $ring_shape Dx]}]
set ring_pitch [snap [expr {$ring_drain + 0.56}]]
set ring_spread 1.2
set ring_slots [expr {[llength $ring_p] / 6}]
set ring_width [expr {($ring_slots - 1) * $ring_pitch + $ring_cell + ([llength $ring_groups] - 1) * $ring_spread}]
foreach block {ring_ref ring_sen} side {-1 1} {
    set left [snap [expr {$side < 0 ? -$well_gap / 2 - $ring_width : $well_gap / 2}]]
    set start [expr {$left + ($ring_cell + $gap - $ring_pitch) / 2}]
    segment ring_pmos $block va $ring_p $start 1 $ring_pitch $ring_groups $ring_spread
    set ring_devices($block,ring_pmos) [lindex $segments(ring_pmos) end 1]
    segment ring_nmos $block vss $ring_n $start 1 $ring_pitch $ring_groups $ring_spread
    set ring_devices($block,ring_nmos) [lindex $segments(ring_nmos) end 1]
}

# Put the switch PMOS beside the rings
set flank [expr {$well_gap / 2 + $ring_width + $well_gap}]
segment ring_pmos ref vdd $reg_tap_pmos [expr {-$flank}] -1
segment ring_pmos sen vdd $reg_tap_pmos $flank 1
segment ring_nmos ref vdd $reg_tree_pmos [expr {-$flank}] -1
segment ring_nmos sen vdd $reg_tree_pmos $flank 1

# Plan the local wiring of each ring node
# A node rises on a Metal2 column over the drain of its PMOS driver, and
# Metal2 straps at gate level tie the gates it drives. Where the driven stage
# is the neighbour, the straps run to the drain column. A node that passes a
# stage reaches a gate column at that stage through Metal1 under channel R.
# Where another drain column cuts the NMOS gate level, the NMOS straps take a
# column on the far side of their stage instead.
set ring_gate [expr {[dict get $ring_shape Sx] - [dict get $ring_shape Gx]}]
# Find the net of a PMOS contact at x
proc contact_net {contacts x} {
    foreach contact $contacts {
        if {abs([lindex $contact 0] - $x) < 0.01} { return [lindex $contact 1] }
    }
    return ""
}
set ring_nodes {}
foreach block {ring_ref ring_sen} {
    set rail [net $block va]
    set contacts {}
    set gates {}
    foreach device $ring_devices($block,ring_pmos) {
        lassign $device model w l left lnet rnet gnet
        lappend contacts [list [expr {$left + [dict get $ring_shape Dx]}] $lnet] [list [expr {$left + [dict get $ring_shape Sx]}] $rnet]
        dict lappend gates $gnet [expr {$left + [dict get $ring_shape Gx]}]
    }
    set drains {}
    foreach stage {stage1 stage2 stage3 stage4 out} {
        set node [net $block $stage]
        foreach contact $contacts {
            if {[lindex $contact 1] eq $node} { dict set drains $node [lindex $contact 0] }
        }
    }
    set links {}
    dict for {node drive} $drains {
        set gate_list [lsort -real [dict get $gates $node]]
        set side [expr {[lindex $gate_list 0] > $drive ? 1 : -1}]
        set near [expr {$side > 0 ? [lindex $gate_list 0] : [lindex $gate_list end]}]
        set far [expr {$side > 0 ? [lindex $gate_list end] : [lindex $gate_list 0]}]
        set plan [dict create block $block node $node drive $drive island [lindex $gate_list 1] links {}]
        if {abs($near - $drive) < $ring_pitch} {
            dict set plan pmos_strap [list $drive $far]
            dict set plan nmos_strap [list $drive $far]
            dict set plan rises [list [list $drive nmos_drain pmos_gate]]
            set crossed 0
            dict for {other x} $drains {
                if {$other ne $node && ($x - $drive) * ($x - $far) < 0} { set crossed 1 }
            }
            if {$crossed} {
                set outer [expr {$far + $side * $ring_gate}]
                if {[contact_net $contacts $outer] ne $rail} { error "ring: no rail beside the gates of $node" }
                dict set plan pmos_strap [list $drive $outer]
                dict set plan nmos_strap [list $outer $near]
                dict lappend plan rises [list $outer nmos_gate pmos_gate]
            }
        } else {
            set edge [expr {$near - $side * $ring_gate}]
            set column [expr {[contact_net $contacts $edge] eq $rail ? $edge : [lindex $gate_list 1]}]
            set strap [list [expr {min($column, $near, $far)}] [expr {max($column, $near, $far)}]]
            dict set plan pmos_strap $strap
            dict set plan nmos_strap $strap
            dict set plan rises [list [list $drive nmos_drain pmos_drain] [list $column nmos_gate pmos_gate]]
            lappend links [list [expr {min($drive, $column)}] [expr {max($drive, $column)}] $node]
        }
        dict set plans $node $plan
    }

    # Give overlapping links their own Metal1 tracks
    set ends {}
    foreach link [lsort -real -index 0 $links] {
        lassign $link a b node
        set track -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] < $a - 0.5} { set track $i; break }
        }
        if {$track < 0} { set track [llength $ends]; lappend ends 0 }
        lset ends $track $b
        dict set plans $node links [list [list $a $b $track]]
    }
    foreach stage {stage1 stage2 stage3 stage4 out} { lappend ring_nodes [dict get $plans [net $block $stage]] }
}

# Collect the row terminals
# Each is a channel, the side it comes from, a layer, a net, x, its row and its kind.
# The rings give only their strips, dummy gates and run gates, because their
# rails meet the strip in Metal1 and their nodes are wired locally.
set terminals {}
set straps {}
set row_below {nmos F pmos P ring_nmos G ring_pmos R}
set row_above {nmos P pmos G ring_nmos R ring_pmos T}
foreach row {nmos pmos ring_nmos ring_pmos} {
    foreach seg $segments($row) {
        lassign $seg bulk devices block
        set first [lindex $devices 0 3]
        lappend terminals [list [dict get $row_below $row] above metal2 $bulk [expr {$first - 0.6}] $row strip]
        set previous {}
        set ring [string match ring_* $block]
        foreach device $devices {
            lassign $device model w l left lnet rnet gnet
            set info [measure $model $w $l]
            set lx [expr {$left + [dict get $info Dx]}]
            set rx [expr {$left + [dict get $info Sx]}]
            set gx [expr {$left + [dict get $info Gx]}]
            if {!$ring} {
                lappend terminals [list [dict get $row_below $row] above metal2 $lnet $lx $row ds]
                lappend terminals [list [dict get $row_below $row] above metal2 $rnet $rx $row ds]
            }
            if {!$ring || $gnet eq $bulk || $gnet eq "run"} {
                lappend terminals [list [dict get $row_above $row] below metal2 $gnet $gx $row [list gate [dict get $info Gy]]]
            }
            if {$previous ne "" && [lindex $previous 1] eq $lnet && !($ring && $lnet eq $bulk)} {
                lappend straps [list $row [lindex $previous 0] $lx $lnet]
            }
            # Strap the start cell PMOS drain to stage 1 over the rail contact between them
            if {$ring && $previous ne "" && [lindex $previous 1] eq $rnet && $lnet eq $bulk && $rnet ne $bulk} {
                lappend straps [list $row [lindex $previous 0] $rx $rnet]
            }
            set previous [list $rx $rnet]
        }
    }
}

# Measure the resistor unit
proc measure_res {} {
    load scratch
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::rhigh probe w 0.7 l $::unit_l nx 2 snake 0 bar 0 guard 1 res_spacing $::unit_space
    set fixed [cellname property [instance list celldef probe] FIXED_BBOX]
    foreach label {R1_0 R1_1 R2_0} {
        findlabel probe/$label
        set b [box values]
        set at($label) [list [lindex $b 0] [lindex $b 1]]
    }
    select cell probe
    delete
    load kadrix_core
    set width [expr {[lindex $fixed 2] - [lindex $fixed 0]}]
    set height [expr {[lindex $fixed 3] - [lindex $fixed 1]}]
    set cp [expr {[lindex $at(R1_1) 0] - [lindex $at(R1_0) 0]}]
    # Labels sit on the poly contact, 0.04 um nearer the end than the via
    return [list width2 $width height $height cp $cp first [lindex $at(R1_0) 0] \
        top [expr {[lindex $at(R1_0) 1] - 0.04}] bottom [expr {[lindex $at(R2_0) 1] + 0.04}]]
}

# Space the units at the poly rule instead of the generator's 0.48 um
# The implant and EXTBlock layers of neighbouring units merge, so only the
# GatPoly spacing of 0.18 um applies between the bodies.
set unit_l 73.5
set unit_space 0.18
set res [measure_res]
set cp [dict get $res cp]
set unit_h [dict get $res height]
set divider_units 132
set zero_units 14
set field_rows 2
set per_row [expr {($divider_units + $zero_units) / $field_rows}]
set field_cols [expr {2 * $per_row}]
set row_pitch [expr {$unit_h + 0.8}]
proc res_width {nx} { expr {[dict get $::res width2] + ($nx - 2) * $::cp} }
set field_left [snap [expr {-[res_width $field_cols] / 2}]]
proc col_x {col} { expr {$::field_left + [dict get $::res first] + $col * $::cp} }
# Number the field rows from the top
proc row_base {r} { expr {($::field_rows - 1 - $r) * $::row_pitch} }
set field_top [expr {[row_base 0] + $unit_h}]

# List the units of each string by row and column
# Each lane's Miller zero resistor takes the first places of the snake and its
# divider follows, so both strings start in the top row and their ends and taps
# reach channel F without crossing the bottom row.
proc snake {lane first count} {
    set units {}
    for {set j $first} {$j < $first + $count} {incr j} {
        set i [expr {$j / $::per_row}]; set k [expr {$j % $::per_row}]
        set col [expr {($i % 2 == 0 ? 2 * $k : 2 * ($::per_row - 1 - $k)) + $lane}]
        lappend units [list $i $col $k]
    }
    return $units
}
proc divider {lane} { snake $lane $::zero_units $::divider_units }
proc zero {lane} { snake $lane 0 $::zero_units }
set taps {9 tap0 11 tap1 13 tap2 15 tap3 17 tap4 19 tap5 21 tap6 23 tap7}

# Find the lane level of a unit end
# The sensor lane sits 0.7 um beyond the pads, so its jumpers pass over the reference pads.
proc level {row col end} {
    set base [row_base $row]
    set lane [expr {$col % 2}]
    if {$end eq "top"} {
        return [expr {$base + [dict get $::res top] + 0.7 * $lane}]
    }
    return [expr {$base + [dict get $::res bottom] - 0.7 * $lane}]
}

# Plan the jumpers, row links, ends and taps of one string
proc plan_string {units block first last taps} {
    set n [llength $units]
    for {set j 0} {$j <= $n} {incr j} {
        if {$j == 0} {
            lassign [lindex $units 0] row col k
            lappend ::field_ends [list $row $col top [net $block $first]]
            continue
        }
        if {$j == $n} {
            lassign [lindex $units end] row col k
            lappend ::field_ends [list $row $col [expr {$k % 2 == 0 ? "bottom" : "top"}] [net $block $last]]
            continue
        }
        lassign [lindex $units [expr {$j - 1}]] row1 col1 k1
        lassign [lindex $units $j] row2 col2 k2
        if {$row1 != $row2} {
            lappend ::field_links [list $row1 $row2 $col1]
            continue
        }
        set end [expr {$k1 % 2 == 0 ? "bottom" : "top"}]
        set y [level $row1 $col1 $end]
        lappend ::field_jumpers [list $row1 $col1 $col2 $end $y]
        if {[dict exists $taps $j]} {
            set x [expr {([col_x $col1] + [col_x $col2]) / 2}]
            lappend ::terminals [list F below metal4 [net $block [dict get $taps $j]] $x field $y]
        }
    }
}
set field_ends {}
set field_links {}
set field_jumpers {}
foreach block {ref sen} lane {0 1} {
    plan_string [divider $lane] $block va vss $taps
    plan_string [zero $lane] $block pass_gate miller {}
}
foreach end $field_ends {
    lassign $end row col side netname
    if {$netname eq "vss"} continue
    lappend terminals [list F below metal4 $netname [col_x $col] field [level $row $col $side]]
}
set strip_x $field_left
lappend terminals [list F below metal2 vss $strip_x field [expr {[row_base 0] + $unit_h / 2}]]

# Plan the capacitors
set caps {}
set big 25.8
# The five plates are wider than the field, so they sit in two tiers over the
# lower row. The Miller plates take the upper tier, outside the stubs of the
# three plates below them.
set cap_low [expr {[row_base 1] + 1.0 + $big / 2 + 0.6}]
set cap_high [expr {$cap_low + $big + 4.0}]
foreach cx {-48 -28 0 28 48} cy [list $cap_high $cap_low $cap_low $cap_low $cap_high] top {ref.miller va_ref vb va_sen sen.miller} bottom {va_ref vss vss vss va_sen} {
    lappend caps [list $cx $cy $big $top $bottom F]
}

# Put the start timer plate in the upper tier between the Miller plates
lappend caps [list 0 $cap_high 18 bias.timer vss F]

# Put each ring capacitor beside the middle gate its node drives
# Its top plate drops onto the PMOS gate strap there, and only the bottom
# plate reaches channel T.
set small 3.3
foreach plan $ring_nodes {
    lappend caps [list [expr {[dict get $plan island] + 1.2}] ring $small [dict get $plan node] vss T]
}

# Put a capacitor stub on a column gap clear of the field stubs
# The stubs of the plates planned before also pass under the timer plate, so
# they are kept clear too.
proc gap_x {x} {
    set x [expr {[col_x [expr {round(($x - [col_x 0]) / $::cp - 0.5)}]] + $::cp / 2}]
    # Try at most 40 columns either side
    for {set step 0} {$step <= 80} {incr step} {
        set try [expr {$x + ($step % 2 ? ($step + 1) / 2 : -$step / 2) * $::cp}]
        set free 1
        foreach t $::terminals {
            if {[lindex $t 5] eq "field" && [lindex $t 2] eq "metal4" && abs([lindex $t 4] - $try) < 0.6} { set free 0; break }
        }
        foreach stub $::cap_stubs {
            foreach stub_x $stub { if {abs($stub_x - $try) < 0.6} { set free 0 } }
        }
        if {$free} { return [snap $try] }
    }
    error "no free Metal4 column within 40 columns of x $x"
}
set cap_stubs {}
foreach cap $caps {
    lassign $cap cx cy size top bottom channel
    if {$size > 10} {
        set xi [gap_x [expr {$cx - 5}]]; set xt [gap_x [expr {$cx + 5}]]
    } else {
        set xi [snap [expr {$cx - 1.2}]]; set xt [snap [expr {$cx + 1.2}]]
    }
    lappend cap_stubs [list $xi $xt]
    if {$cy ne "ring"} {
        lappend terminals [list $channel below metal4 $top $xi cap [list [llength $cap_stubs] top]]
    }
    lappend terminals [list $channel below metal4 $bottom $xt cap [list [llength $cap_stubs] bottom]]
}

# Drop nets that only join two strapped neighbours
foreach t $terminals { dict incr count [lindex $t 3] }
set local {}
foreach s $straps {
    set n [lindex $s 3]
    if {![dict exists $count $n] || [dict get $count $n] == 2} { lappend local $n }
}
set routed {}
foreach t $terminals {
    if {[lindex $t 3] ni $local} { lappend routed $t }
}

# Give each net on more than one channel side a column near its terminals
# Columns keep clear of the capacitor and field stubs, which also use Metal4.
foreach t $routed {
    lassign $t channel side layer n x
    dict lappend sides $n "$channel$side"
    dict lappend xs $n $x
    if {$layer eq "metal4"} { lappend taken $x }
}
foreach plan $ring_nodes { lappend taken [dict get $plan island] }
set columns {}
foreach n [lsort [dict keys $sides]] {
    if {[llength [lsort -unique [dict get $sides $n]]] < 2} continue
    set xlist [lsort -real [dict get $xs $n]]
    set want [expr {round([lindex $xlist [expr {[llength $xlist] / 2}]] / $pitch)}]
    for {set step 0} {1} {incr step} {
        set x [snap [expr {($want + ($step % 2 ? ($step + 1) / 2 : -$step / 2)) * $pitch}]]
        set free 1
        foreach other $taken { if {abs($other - $x) < 0.65} { set free 0; break } }
        if {$free} break
    }
    dict set columns $n $x
    lappend taken $x
}

# Find the track pool of a terminal
# Metal4 stubs from the field cross no Metal2 stub, so they share the upper
# tracks of channel F with the transistor stubs from above.
proc pool {channel side layer} { expr {$channel eq "F" && $layer eq "metal4" ? "above" : $side} }

# Pack the nets of each channel side onto tracks, left edge first
foreach t $routed {
    lassign $t channel side layer n x
    set key "$channel [pool $channel $side $layer] $n"
    if {![info exists span_of($key)]} {
        set span_of($key) [list $x $x]
        if {[dict exists $columns $n]} { set c [dict get $columns $n]; set span_of($key) [list $c $c] }
    }
    lassign $span_of($key) a b
    set span_of($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}
foreach channel {F P G R T} {
    foreach side {below above} {
        set items {}
        foreach key [array names span_of "$channel $side *"] { lappend items [list [lindex $key 2] {*}$span_of($key)] }
        set ends {}
        foreach item [lsort -real -index 1 $items] {
            lassign $item n a b
            set track -1
            for {set i 0} {$i < [llength $ends]} {incr i} {
                if {[lindex $ends $i] < $a - 1.0} { set track $i; break }
            }
            if {$track < 0} { set track [llength $ends]; lappend ends 0 }
            lset ends $track $b
            set track_of($channel,$side,$n) $track
        }
        set tracks($channel,$side) [llength $ends]
    }
}

# Stack the channels and rows above the field
proc channel_height {channel} {
    expr {0.9 + 0.6 * ($::tracks($channel,below) + $::tracks($channel,above)) + 0.3}
}
proc row_height {row} {
    set h 0
    foreach seg $::segments($row) {
        foreach device [lindex $seg 1] {
            lassign $device model w l
            set h [expr {max($h, [dict get [measure $model $w $l] height])}]
        }
    }
    return $h
}
set y [expr {$field_top + 1.0}]
foreach {channel row} {F nmos P pmos G ring_nmos R ring_pmos T {}} {
    set channel_base($channel) $y
    set y [expr {$y + [channel_height $channel]}]
    if {$row eq ""} break
    set row_base($row) [snap [expr {$y + 1.6}]]
    set y [expr {$row_base($row) + [row_height $row] + 0.45}]
}
set core_top [expr {$y + 0.5}]
proc track_y {channel side n} {
    set t $::track_of($channel,$side,$n)
    set y [expr {$::channel_base($channel) + 0.45 + 0.6 * $t}]
    if {$side eq "above"} { set y [expr {$y + 0.6 * $::tracks($channel,below) + 0.3}] }
    return [snap $y]
}
set ring_cap_y [expr {$row_base(ring_pmos) + [dict get $ring_shape Gy] - $small / 2 - 1.8}]

# Draw the transistor rows, straps, taps and wells
puts "kadrix_core: drawing rows"
set index 0
foreach row {nmos pmos ring_nmos ring_pmos} {
    set y0 $row_base($row)
    set yv [expr {$y0 - 0.35}]
    foreach seg $segments($row) {
        lassign $seg bulk devices block
        foreach device $devices {
            lassign $device model w l left lnet rnet gnet
            box values [format %.3fum $left] [format %.3fum $y0] [format %.3fum $left] [format %.3fum $y0]
            magic::gencell sg13g2::$model m[incr index] w $w l $l nf 1 guard 0 viasrc 0 viadrn 0 topc 1 botc 0
            set info [measure $model $w $l]
            foreach terminal {D S} netname [list $lnet $rnet] {
                set px [expr {$left + [dict get $info ${terminal}x]}]
                set top [expr {$y0 + [dict get $info ${terminal}y]}]
                # Drop a ring rail straight onto the tap strip
                if {[string match ring_* $block] && $netname eq $bulk} {
                    rect metal1 [expr {$px - 0.15}] [expr {$y0 - 0.85}] [expr {$px + 0.15}] $top
                    continue
                }
                rect metal1 [expr {$px - 0.15}] [expr {$yv - 0.15}] [expr {$px + 0.15}] $top
                via 1 $px $yv
            }
        }
        set first [lindex $devices 0 3]
        lassign [lindex $devices end] model w l left
        set last [expr {$left + [dict get [measure $model $w $l] width]}]
        set pmos [string match *pmos [lindex $devices 0 0]]
        set diff [expr {$pmos ? "nsubdiff" : "psubdiff"}]
        rect $diff [expr {$first - 0.9}] [expr {$y0 - 1.07}] [expr {$last + 0.3}] [expr {$y0 - 0.63}]
        rect ${diff}cont [expr {$first - 0.8}] [expr {$y0 - 0.93}] [expr {$last + 0.2}] [expr {$y0 - 0.77}]
        rect metal1 [expr {$first - 0.9}] [expr {$y0 - 1.0}] [expr {$last + 0.3}] [expr {$y0 - 0.7}]
        via 1 [expr {$first - 0.6}] [expr {$y0 - 0.85}]
        if {$pmos} {
            rect nwell [expr {$first - 1.3}] [expr {$y0 - 1.4}] [expr {$last + 0.7}] [expr {$y0 + [row_height $row] + 0.35}]
        }
    }
}
foreach s $straps {
    lassign $s row x1 x2
    hwire metal2 [expr {$row_base($row) - 0.35}] $x1 $x2
}

# Draw the ring nodes
puts "kadrix_core: drawing the ring nodes"
set ring_y(nmos_drain) [expr {$row_base(ring_nmos) - 0.35}]
set ring_y(pmos_drain) [expr {$row_base(ring_pmos) - 0.35}]
set ring_y(nmos_gate) [expr {$row_base(ring_nmos) + [dict get [measure sg13_lv_nmos 0.15 0.2] Gy]}]
set ring_y(pmos_gate) [expr {$row_base(ring_pmos) + [dict get $ring_shape Gy]}]
set link_y [expr {$channel_base(R) + [channel_height R] / 2 - 0.25}]
foreach plan $ring_nodes {
    foreach key {block node drive island rises links} { set $key [dict get $plan $key] }
    foreach device $ring_devices($block,ring_nmos) {
        lassign $device model w l left lnet rnet gnet
        set info [measure $model $w $l]
        foreach netname [list $lnet $rnet] terminal {D S} {
            if {$netname ne $node} continue
            set x [expr {$left + [dict get $info ${terminal}x]}]
            hwire metal2 $ring_y(nmos_drain) [expr {min($x - 0.15, $drive - 0.1)}] [expr {max($x + 0.15, $drive + 0.1)}]
        }
    }
    foreach row {nmos pmos} {
        lassign [lsort -real [dict get $plan ${row}_strap]] a b
        hwire metal2 $ring_y(${row}_gate) [expr {$a - 0.1}] [expr {$b + 0.1}] 0.1
    }
    foreach rise $rises {
        lassign $rise x from to
        set low [expr {$ring_y($from) - ([string match *drain $from] ? 0.15 : 0.1)}]
        set high [expr {$ring_y($to) + ([string match *drain $to] ? 0.15 : 0.1)}]
        vwire metal2 $x $low $high
    }
    foreach link $links {
        lassign $link a b track
        set y [expr {$link_y + 0.5 * $track}]
        via 1 $a $y
        via 1 $b $y
        hwire metal1 $y $a $b 0.1
    }
    via 2 $island $ring_y(pmos_gate)
    via 3 $island $ring_y(pmos_gate)
    pad metal3 $island $ring_y(pmos_gate) 0.2
    pad metal4 $island $ring_y(pmos_gate) 0.2
    set ring_port($node) [list $island $ring_y(pmos_gate)]
}

# Place the capacitor stubs above each plate
set cap_island {}
foreach cap $caps {
    lassign $cap cx cy size
    if {$cy eq "ring"} { set cy $ring_cap_y }
    lappend cap_island [snap [expr {$cy + $size / 2 + 0.6 + 1.2}]]
}

# Find where a stub starts
proc stub_start {t} {
    lassign $t channel side layer n x where offset
    if {$where eq "field"} { return $offset }
    if {$where eq "cap"} { return [lindex $::cap_island [expr {[lindex $offset 0] - 1}]] }
    set y0 $::row_base($where)
    switch -- [lindex $offset 0] {
        strip { return [expr {$y0 - 0.85}] }
        ds { return [expr {$y0 - 0.35}] }
        gate { return [expr {$y0 + [lindex $offset 1]}] }
    }
}

# Draw stubs, tracks and columns
puts "kadrix_core: drawing channels"
foreach t $routed {
    lassign $t channel side layer n x
    set ty [track_y $channel [pool $channel $side $layer] $n]
    set y1 [stub_start $t]
    set h [expr {$layer eq "metal2" ? 0.1 : 0.15}]
    if {$side eq "above"} { vwire $layer $x [expr {$ty - 0.15}] $y1 $h } else { vwire $layer $x $y1 [expr {$ty + 0.15}] $h }
    via [expr {$layer eq "metal2" ? 2 : 3}] $x $ty
    set key "$channel [pool $channel $side $layer] $n"
    lassign $span_of($key) a b
    set track_span($key) [list $ty $a $b]
    dict lappend column_tracks $n $ty
}
foreach key [array names track_span] {
    lassign $track_span($key) ty a b
    hwire metal3 $ty [expr {$a - 0.15}] [expr {max($b, $a + 0.3) + 0.15}]
}
dict for {n cx} $columns {
    set ys [lsort -real -unique [dict get $column_tracks $n]]
    vwire metal4 $cx [expr {[lindex $ys 0] - 0.15}] [expr {[lindex $ys end] + 0.15}] 0.15
    foreach ty $ys { via 3 $cx $ty }
}

# Draw the resistor field
puts "kadrix_core: drawing the resistor field"
for {set r 0} {$r < $field_rows} {incr r} {
    set base [row_base $r]
    box values [format %.3fum $field_left] [format %.3fum $base] [format %.3fum $field_left] [format %.3fum $base]
    magic::gencell sg13g2::rhigh field$r w 0.7 l $unit_l nx $field_cols snake 0 bar 0 guard 1 res_spacing $unit_space
    set mid [expr {$base + $unit_h / 2}]
    rect metal1 [expr {$field_left - 0.15}] [expr {$mid - 0.15}] [expr {$field_left + 0.15}] [expr {$mid + 0.15}]
    via 1 $field_left $mid
}
vwire metal2 $strip_x [expr {[row_base [expr {$field_rows - 1}]] + $unit_h / 2}] [expr {[row_base 0] + $unit_h / 2}]

# Bring a pad out to its lane level
proc lane {row col end y} {
    set pad [expr {[row_base $row] + [dict get $::res $end]}]
    if {$y != $pad} { vwire metal2 [col_x $col] $pad $y 0.15 }
}
foreach jumper $field_jumpers {
    lassign $jumper row col1 col2 end y
    foreach col [list $col1 $col2] { lane $row $col $end $y; via 2 [col_x $col] $y }
    hwire metal3 $y [expr {min([col_x $col1], [col_x $col2]) - 0.15}] [expr {max([col_x $col1], [col_x $col2]) + 0.15}]
}
foreach link $field_links {
    lassign $link row1 row2 col
    vwire metal2 [col_x $col] [expr {[row_base $row2] + [dict get $res top]}] [expr {[row_base $row1] + [dict get $res bottom]}] 0.15
}
foreach end $field_ends {
    lassign $end row col side netname
    set x [col_x $col]
    if {$netname eq "vss"} {
        set base [row_base $row]
        vwire metal2 $x $base [expr {$base + [dict get $res bottom]}] 0.15
        pad metal1 $x $base 0.15
        via 1 $x $base
        continue
    }
    set y [level $row $col $side]
    lane $row $col $side $y
    via 2 $x $y
    pad metal3 $x $y 0.2
    via 3 $x $y
}
foreach t $routed {
    lassign $t channel side layer n x where offset
    if {$where eq "field" && $layer eq "metal4" && [string match *tap* $n]} { via 3 $x $offset }
}

# Draw the capacitors with their top-plate and bottom-plate stubs
foreach cap $caps stubs $cap_stubs yi $cap_island {
    lassign $cap cx cy size
    if {$cy eq "ring"} { set cy $ring_cap_y }
    lassign $stubs xi xt
    set half [expr {$size / 2 + 0.6}]
    box values [format %.3fum [snap [expr {$cx - $half}]]] [format %.3fum [snap [expr {$cy - $half}]]] [format %.3fum [snap [expr {$cx - $half}]]] [format %.3fum [snap [expr {$cy - $half}]]]
    magic::gencell sg13g2::cap_cmim cap[incr index] w $size l $size
    rect metal6 [expr {$xi - 1.0}] $cy [expr {$xi + 1.0}] [expr {$yi + 1.0}]
    pad metal5 $xi $yi 0.45
    pad via5 $xi $yi 0.31
    via 4 $xi $yi
    rect metal5 [expr {$xt - 0.45}] [expr {$cy + $half - 0.3}] [expr {$xt + 0.45}] [expr {$yi + 0.45}]
    via 4 $xt $yi
}

# Label the ports on their columns, tracks or ring islands
set port_index 0
foreach name {vdd vss en ibias trim0 trim1 trim2 osc_ref osc_sen va_ref va_sen} {
    if {[info exists ring_port($name)]} {
        lassign $ring_port($name) x y
        pad metal3 $x $y 0.2
        label $name c metal3
    } elseif {[dict exists $columns $name]} {
        set cx [dict get $columns $name]
        set ys [lsort -real [dict get $column_tracks $name]]
        set ty [lindex $ys end]
        rect metal4 [expr {$cx - 0.15}] [expr {$ty - 0.15}] [expr {$cx + 0.15}] [expr {$ty + 0.15}]
        label $name c metal4
    } else {
        set key [lindex [array names track_span "* $name"] 0]
        lassign $track_span($key) ty a b
        rect metal3 $a [expr {$ty - 0.15}] [expr {$a + 0.3}] [expr {$ty + 0.15}]
        label $name c metal3
    }
    select area label
    port make [incr port_index]
}

# Label Vb for probes in the benches
set ys [lsort -real [dict get $column_tracks vb]]
set cx [dict get $columns vb]
rect metal4 [expr {$cx - 0.15}] [expr {[lindex $ys 0] - 0.15}] [expr {$cx + 0.15}] [expr {[lindex $ys 0] + 0.15}]
label vb c metal4

# Write the GDS
select top cell
puts "kadrix_core: [llength $routed] stubs, [dict size $columns] columns, height [format %.2f $core_top] um"
writeall force
gds write kadrix_core_magic.gds
quit -noprompt
