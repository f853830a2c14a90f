# device sizes of cells/hrlp16t.sch, w and l in um
array set size {
    P1 {0.5 0.2}   P4 {0.5 0.2}   P2 {1.0 0.13}   P3 {1.0 0.13}
    P5 {4.0 0.18}   P6 {4.0 0.18}
    N1 {0.8 0.13}  N2 {0.8 0.13}  N4 {0.8 0.13}  N5 {0.8 0.13}
    N3 {0.4 0.13}  N6 {0.4 0.13}
    N7 {0.5 0.13}  N9 {0.5 0.13}  N8 {0.3 0.13}  N10 {0.3 0.13}
}

# P5 and P6 are drawn as two fingers that share the Q or QB diffusion
set island_fingers 2
foreach name {P5 P6} {
    lassign $size($name) w l
    set size(${name}_finger) [list [expr {$w / $island_fingers}] $l]
}

# design rules, um
set rule(contact) 0.16
set rule(contact_enclosure) 0.07
set rule(contact_gate_space) 0.11
set rule(poly_width) 0.13
set rule(poly_endcap) 0.18
set rule(poly_space) 0.18
set rule(poly_pad) 0.30
set rule(poly_active_space) 0.07
set rule(buried_layer_width) 1.0
set rule(psd_min_area) 0.25
set rule(metal2_min_area) 0.144
set rule(nwell_enclosure) 0.31
set rule(nwell_ndiff_space) 0.31
set rule(nwell_other_net_space) 1.8
set rule(ntap_enclosure) 0.24
set rule(via_drawn) 0.20
set rule(active_gate_overhang) 0.23
set rule(active_min_area) 0.122
set rule(metal1_width) 0.16
set rule(via_side) 0.005
set rule(via_end) 0.05
set rule(metal1_contact_end) 0.05
set rule(metal1_space) 0.18
set rule(wide_metal_space) 0.24
set rule(latchup_tie_distance) 20.0
set rule(island_well) 2.30
set rule(qb_storage_spacing) 2.0

# plan of the tile, um
set tap 0.30
set tap_long [expr {ceil($rule(active_min_area) / $tap / 0.05) * 0.05}]
set tap_space 0.30
set rail_width 0.40
set line_width [expr {$rule(via_drawn) + 2 * $rule(via_side)}]
set pad [expr {$rule(via_drawn) + 2 * $rule(via_end)}]
set strap_width 0.60
set rows 16

# every coordinate stays on the 5 nm grid
proc on_grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# a wire of one width through a list of x y points, every bend square
proc wire {layer width points} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

proc distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0, $by1 - $ay2, $ay1 - $by2)}]
    return [expr {hypot($dx, $dy)}]
}

proc fail {message} {
    puts stderr "athrix_column: $message"
    exit 1
}

# strip plan: regions and gates along x; a contact may ask for a longer region
proc plan_strip {x segments} {
    global rule size
    set plan {}
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        set segment [lindex $segments $i]
        set kind [lindex $segment 0]
        if {$kind eq "gate"} {
            lassign $size([lindex $segment 2]) w l
            lappend plan [list gate [lindex $segment 1] [lindex $segment 2] $x [expr {$x + $l}] $w $w]
            set x [expr {$x + $l}]
            continue
        }
        set before [expr {$i > 0 ? [lindex $size([lindex $segments $i-1 2]) 0] : 0}]
        set after [expr {$i < $count - 1 ? [lindex $size([lindex $segments $i+1 2]) 0] : 0}]
        if {$before == 0} { set before $after }
        if {$after == 0} { set after $before }
        if {$kind eq "bare"} {
            set left [lindex $size([lindex $segments $i-1 2]) 1]
            set right [lindex $size([lindex $segments $i+1 2]) 1]
            set length [expr {max($rule(poly_space), $rule(poly_pad) + $rule(poly_space) - ($left + $right) / 2)}]
        } elseif {$i == 0 || $i == $count - 1} {
            set length [expr {$rule(contact_enclosure) + $rule(contact) + $rule(contact_gate_space)}]
            # an end contact beside a gate narrower than the contact is widened, and
            # its jog kept one poly to active space from that gate
            set contact_active [expr {$rule(contact) + 2 * $rule(contact_enclosure)}]
            if {$before < $contact_active} {
                set length [expr {$contact_active + $rule(poly_active_space)}]
                if {$i == 0} { set before $contact_active } else { set after $contact_active }
            }
        } else {
            set asked [lindex $segment 2]
            set length [expr {$rule(contact) + 2 * $rule(contact_gate_space)}]
            if {$asked ne ""} { set length [expr {max($length, $asked)}] }
        }
        lappend plan [list $kind [lindex $segment 1] {} $x [expr {$x + $length}] $before $after]
        set x [expr {$x + $length}]
    }
    return $plan
}

# the same plan placed so that it ends at x
proc plan_strip_before {x segments} {
    set probe [plan_strip 0 $segments]
    return [plan_strip [expr {$x - [plan_end $probe]}] $segments]
}

proc plan_start {plan} { return [lindex $plan 0 3] }
proc plan_end {plan} { return [lindex $plan end 4] }

# centre of a gate, by device, and of a contact, by net
proc gate_x {plan device} {
    foreach segment $plan {
        lassign $segment kind net name x1 x2
        if {$kind eq "gate" && $name eq $device} { return [expr {($x1 + $x2) / 2}] }
    }
    fail "no gate $device in strip"
}
proc contact_x {plan net {which 0}} {
    global rule
    set found {}
    foreach segment $plan {
        lassign $segment kind name device x1 x2
        if {$kind ne "contact" || $name ne $net} continue
        set x [expr {($x1 + $x2) / 2}]
        if {$x1 == [plan_start $plan]} { set x [expr {$x1 + $rule(contact_enclosure) + $rule(contact) / 2}] }
        if {$x2 == [plan_end $plan]} { set x [expr {$x2 - $rule(contact_enclosure) - $rule(contact) / 2}] }
        lappend found $x
    }
    if {$which >= [llength $found]} { fail "no contact $net in strip" }
    return [lindex $found $which]
}

# draw a strip at height y, contacts at contact_y unless a net has its own height
proc draw_strip {diffusion plan y contact_y {heights {}}} {
    global rule regions ndiff_boxes
    set cut [dict get {ndiff ndc pdiff pdc} $diffusion]
    set counts {}
    foreach segment $plan {
        lassign $segment kind net device x1 x2 before after
        if {$kind eq "gate"} {
            rect $diffusion $x1 $y $x2 [expr {$y + $before}]
            rect poly $x1 [expr {$y - $rule(poly_endcap)}] $x2 [expr {$y + $before + $rule(poly_endcap)}]
            continue
        }
        # a jog in width stays clear of the wider gate by the overhang rule
        set middle [expr {($x1 + $x2) / 2}]
        set jog $middle
        set clear [expr {max($rule(active_gate_overhang), $rule(contact_gate_space) + $rule(contact))}]
        if {$before > $after} { set jog [expr {$x1 + $clear}] }
        if {$after > $before} { set jog [expr {$x2 - $clear}] }
        if {$x1 == [plan_start $plan] && $before > $after} { set jog [expr {$x2 - $rule(poly_active_space)}] }
        if {$x2 == [plan_end $plan] && $after > $before} { set jog [expr {$x1 + $rule(poly_active_space)}] }
        rect $diffusion $x1 $y $jog [expr {$y + $before}]
        rect $diffusion $jog $y $x2 [expr {$y + $after}]
        if {$diffusion eq "ndiff"} { lappend ndiff_boxes [list $x1 $y $x2 [expr {$y + max($before, $after)}]] }
        if {$kind eq "contact"} {
            set index [expr {[dict exists $counts $net] ? [dict get $counts $net] : 0}]
            dict set counts $net [expr {$index + 1}]
            set cy [expr {[dict exists $heights $net] ? [dict get $heights $net] : $contact_y}]
            square $cut [contact_x $plan $net $index] $cy $rule(contact)
            lappend regions($net) [list $x1 $y $jog [expr {$y + $before}]]
            lappend regions($net) [list $jog $y $x2 [expr {$y + $after}]]
        }
    }
}

proc draw_tap {kind x y width height} {
    global rule
    rect $kind [expr {$x - $width / 2}] [expr {$y - $height / 2}] [expr {$x + $width / 2}] [expr {$y + $height / 2}]
    square ${kind}c $x $y $rule(contact)
}

# poly pad with its contact and first metal
proc gate_pad {x y} {
    global rule pad
    square poly $x $y $rule(poly_pad)
    square pc $x $y $rule(contact)
    square m1 $x $y $pad
}

# first metal over a diffusion contact, long in y
proc contact_metal {x y} {
    global rule
    set half [expr {$rule(contact) / 2}]
    rect m1 [expr {$x - $half}] [expr {$y - $half - $rule(metal1_contact_end)}] [expr {$x + $half}] [expr {$y + $half + $rule(metal1_contact_end)}]
}

# vias with square landing pads on both metals
proc via {level x y} {
    global rule pad
    set lower [dict get {1 m1 2 m2 3 m3} $level]
    set upper [dict get {1 m2 2 m3 3 m4} $level]
    square v$level $x $y $rule(via_drawn)
    square $lower $x $y $pad
    square $upper $x $y $pad
}

# cell tile
drc off
units microns
load hrlp16t_tile
set ndiff_boxes {}

# vertical plan: the S0 and S1 strip on the VSS edge, P1 and P4 above it, and P2 and P3
# one storage spacing higher, so that the QB drain of P3 keeps 2 um to every S0 and S1 drain
set pad_low 0.60
set row1 [expr {$pad_low + $rule(poly_pad) / 2 + $rule(poly_active_space) + 0.08}]
set row1_contact [expr {$row1 + $rule(contact_enclosure) + $rule(contact) / 2}]
set row1_vss [expr {$row1 + 0.45}]
set row2 [expr {$row1 + [lindex $size(N1) 0] + $rule(nwell_ndiff_space) + $rule(nwell_enclosure)}]
set pad_mid [expr {$row1 + [lindex $size(N1) 0] + ($row2 - $row1 - [lindex $size(N1) 0]) / 2}]
set row2_contact [expr {$row2 + [lindex $size(P1) 0] / 2}]
set row3 [expr {$row2 + [lindex $size(P1) 0] + $rule(qb_storage_spacing)}]
set row3_contact [expr {$row3 + [lindex $size(P3) 0] / 2}]
set q_pad_y [expr {$row3 - $rule(poly_pad) / 2 - $rule(poly_active_space) - 0.08}]
set qb_pad_y [expr {$row3 + [lindex $size(P3) 0] + $rule(poly_pad) / 2 + $rule(poly_active_space) + 0.08}]
set access_row [expr {$row3 + 0.70}]
set wlq_y [expr {$qb_pad_y + $rule(poly_pad) / 2 + $rule(metal1_space) + $rule(metal1_width) / 2 + 0.03}]

# S0 and S1 strip; its left end is the tile's origin, and the column places the tile one QB side to the right
set strip_a_segments {
    {contact BLN} {gate WLS N10} {contact S0} {gate Q N1} {bare} {gate S1 N2} {contact VSS}
    {gate S0 N5} {bare} {gate QB N4} {contact S1} {gate WLS N8} {contact BL}
}
set strip_a [plan_strip 0 $strip_a_segments]
set q_line [gate_x $strip_a N1]
set qb_line [gate_x $strip_a N4]

# P1 and P4, and P2 and P3, on the Q and QB lines of N1 and N4
proc pair_strip {x_left x_right left_net left_device right_device right_net} {
    global size
    lassign $size($left_device) w l_left
    lassign $size($right_device) w l_right
    set middle [expr {$x_right - $x_left - ($l_left + $l_right) / 2}]
    set segments [list [list contact $left_net] [list gate Q $left_device] [list contact VDD $middle] \
        [list gate QB $right_device] [list contact $right_net]]
    set probe [plan_strip 0 $segments]
    return [plan_strip [expr {$x_left - [gate_x $probe $left_device]}] $segments]
}
set strip_p14 [pair_strip $q_line $qb_line S0 P1 P4 S1]
set strip_p23 [pair_strip $q_line $qb_line QB P3 P2 Q]
set vdd_well_left [expr {[plan_start $strip_p14] - $rule(nwell_enclosure)}]
set vdd_well_right [expr {[plan_end $strip_p14] + $rule(nwell_enclosure)}]

# the VDD well reaches the VSS edge through a neck left of the strip, so it runs the column;
# Magic writes nBuLay under every tapped well, so the neck is as wide as nBuLay must be
set neck_right [expr {[plan_start $strip_a] - $rule(nwell_ndiff_space)}]
set neck_left [expr {$neck_right - $rule(buried_layer_width)}]
set bridge_bottom [expr {$row2 - $rule(nwell_enclosure)}]
set bridge_top [expr {$bridge_bottom + $rule(buried_layer_width)}]

# the QB side: N9 and N6 beside the well, the qb_foot well above the neck by NW.b1; the feet
# sit one well space above the bridge, and the poly to their gates runs 0.3 um above them
set foot_row [expr {$bridge_top + $rule(nwell_ndiff_space)}]
set branch_y [expr {$foot_row + [lindex $size(N6) 0] + 0.30}]
set n9_right [expr {$vdd_well_left - $rule(nwell_ndiff_space)}]
set n6_right $n9_right
set qb_well_right [expr {$vdd_well_left - $rule(nwell_other_net_space)}]
set rise [expr {sqrt($rule(nwell_other_net_space) ** 2 - ($neck_left - $qb_well_right) ** 2)}]
set qb_well_bottom [on_grid [expr {$bridge_top + $rise + 0.005}]]

# the Q side: N3 and N7 beside the well, the q_foot well one NW.b1 to the right
set n3_left [expr {$vdd_well_right + $rule(nwell_ndiff_space)}]
set q_well_left [expr {$vdd_well_right + $rule(nwell_other_net_space)}]

# island strips and their wells
proc island_plan {device gate source foot} {
    global island_fingers
    set segments [list [list contact $foot]]
    for {set finger 1} {$finger <= $island_fingers} {incr finger} {
        lappend segments [list gate $gate ${device}_finger]
        lappend segments [list contact [expr {$finger % 2 ? $source : $foot}]]
    }
    return $segments
}
set p6_segments [island_plan P6 S0 QB qb_foot]
set p5_segments [island_plan P5 S1 Q q_foot]
set island_length [plan_end [plan_strip 0 $p6_segments]]
set island_width [expr {max($rule(island_well), $rule(nwell_enclosure) + $island_length + $tap_space + $tap + $rule(ntap_enclosure))}]
set island_height [expr {max($rule(island_well), [lindex $size(P6_finger) 0] + 2 * $rule(nwell_enclosure))}]
set qb_well_left [expr {$qb_well_right - $island_width}]
set strip_p6 [plan_strip_before [expr {$qb_well_right - $rule(nwell_enclosure)}] $p6_segments]
set p6_row [expr {$qb_well_bottom + $rule(nwell_enclosure)}]
set q_well_right [expr {$q_well_left + $island_width}]
set strip_p5 [plan_strip [expr {$q_well_left + $rule(nwell_enclosure)}] $p5_segments]
set p5_row [expr {$row2_contact + $rule(poly_pad) / 2 + $rule(poly_active_space) + 0.08}]
set q_well_bottom [expr {$p5_row - $rule(nwell_enclosure)}]

# tile edges: half of NW.b1 to the wells of the next column and of the mirrored row
set margin [expr {$rule(nwell_other_net_space) / 2}]
set tile_left [on_grid [expr {$qb_well_left - $margin}]]
set tile_right [on_grid [expr {$q_well_right + $margin}]]
set tile_width [expr {$tile_right - $tile_left}]
set tile_height [on_grid [expr {$qb_well_bottom + $island_height + $margin}]]

# small strips beside the VDD well: feet and access devices
set foot_contact [expr {$foot_row + $rule(contact_enclosure) + $rule(contact) / 2}]
set strip_n6 [plan_strip_before $n6_right {{contact qb_foot} {gate Q N6} {contact VSS}}]
set strip_n3 [plan_strip $n3_left {{contact VSS} {gate QB N3} {contact q_foot}}]
set strip_n9 [plan_strip_before $n9_right {{contact BLN} {gate WLQ N9} {contact QB}}]
set strip_n7 [plan_strip $n3_left {{contact Q} {gate WLQ N7} {contact BL}}]
set access_low [expr {$access_row + $rule(contact_enclosure) + $rule(contact) / 2}]
set access_high [expr {$access_row + [lindex $size(N9) 0] - $rule(contact_enclosure) - $rule(contact) / 2}]

draw_strip ndiff $strip_a $row1 $row1_contact [list VSS $row1_vss]
draw_strip pdiff $strip_p14 $row2 $row2_contact
draw_strip pdiff $strip_p23 $row3 $row3_contact
draw_strip ndiff $strip_n6 $foot_row $foot_contact
draw_strip ndiff $strip_n3 $foot_row $foot_contact
draw_strip ndiff $strip_n9 $access_row $access_low [list QB $access_high]
draw_strip ndiff $strip_n7 $access_row $access_low [list BL $access_high]
set foot_height [expr {max($p6_row + $rule(contact_enclosure) + $rule(contact) / 2, $qb_well_bottom + $rule(ntap_enclosure) + $tap_long / 2)}]
draw_strip pdiff $strip_p6 $p6_row $foot_height [list QB $qb_pad_y]
set foot_height_q $foot_contact
draw_strip pdiff $strip_p5 $p5_row $foot_height_q [list Q $q_pad_y]

# wells, and the island taps on their feet
set qb_well_top [expr {$qb_well_bottom + $island_height}]
set q_well_top [expr {$q_well_bottom + $island_height}]
rect nwell $vdd_well_left $bridge_bottom $vdd_well_right $tile_height
rect nwell $neck_left 0 $neck_right $bridge_top
rect nwell $neck_left $bridge_bottom $vdd_well_left $bridge_top
rect nwell $qb_well_left $qb_well_bottom $qb_well_right $qb_well_top
rect nwell $q_well_left $q_well_bottom $q_well_right $q_well_top
set qb_tap_x [expr {[plan_start $strip_p6] - $tap_space - $tap / 2}]
set q_tap_x [expr {[plan_end $strip_p5] + $tap_space + $tap / 2}]
draw_tap ntap $qb_tap_x $foot_height $tap $tap_long
draw_tap ntap $q_tap_x $foot_height_q $tap $tap_long
foreach net {S0 S1} { set wells($net) {} }
set wells(Q) [list [list $q_well_left $q_well_bottom $q_well_right $q_well_top]]
set wells(QB) [list [list $qb_well_left $qb_well_bottom $qb_well_right $qb_well_top]]

# VDD well tap in the storage gap, and substrate ties on the VSS edge
set vdd_x [contact_x $strip_p14 VDD]
set vss_x [contact_x $strip_a VSS]
set foot_vss_x [contact_x $strip_n3 VSS]
draw_tap ntap $vdd_x $branch_y $tap_long $tap
set ties {}
# a tie on the shared edge is drawn by both rows; pSD needs its area
set tie_width 0.80
set tie_height 0.40
if {$tie_width * $tie_height < $rule(psd_min_area)} { fail "substrate tie under the pSD area" }
foreach x [list $vss_x $foot_vss_x] {
    draw_tap ptap $x 0 $tie_width $tie_height
    lappend ties [list $x 0 $x 0]
}
foreach box $ndiff_boxes {
    lassign $box x1 y1 x2 y2
    foreach corner [list [list $x1 $y1 $x1 $y1] [list $x2 $y2 $x2 $y2] [list $x1 $y2 $x1 $y2] [list $x2 $y1 $x2 $y1]] {
        set nearest 1e9
        foreach tie $ties { set nearest [expr {min($nearest, [distance $corner $tie])}] }
        if {$nearest > $rule(latchup_tie_distance)} { fail "n+ diffusion [format %.2f $nearest] um from a substrate tie" }
    }
}

# Q and QB lines: N1, P1 and P3 on Q, N4, P4 and P2 on QB, one poly each
set half_line [expr {$rule(poly_width) / 2}]
foreach line [list $q_line $qb_line] {
    rect poly [expr {$line - $half_line}] [expr {$row1 + [lindex $size(N1) 0]}] [expr {$line + $half_line}] $row2
    rect poly [expr {$line - $half_line}] [expr {$row2 + [lindex $size(P1) 0]}] [expr {$line + $half_line}] $row3
}
gate_pad $q_line $q_pad_y
rect poly [expr {$qb_line - $half_line}] [expr {$row3 + [lindex $size(P2) 0]}] [expr {$qb_line + $half_line}] $qb_pad_y
gate_pad $qb_line $qb_pad_y

# Q to N6 and QB to N3 through the storage gap, above the VSS ends of the feet
set n6_gate [gate_x $strip_n6 N6]
set n3_gate [gate_x $strip_n3 N3]
wire poly $rule(poly_width) [list $q_line $branch_y $n6_gate $branch_y $n6_gate [expr {$foot_row + [lindex $size(N6) 0]}]]
wire poly $rule(poly_width) [list $qb_line $branch_y $n3_gate $branch_y $n3_gate [expr {$foot_row + [lindex $size(N3) 0]}]]

# N2 and N5: S1 reaches N2 under the strip, S0 reaches N5 between the strip and P1
set n2_gate [gate_x $strip_a N2]
set n5_gate [gate_x $strip_a N5]
wire poly $rule(poly_width) [list $n2_gate $row1 $n2_gate $pad_low]
gate_pad $n2_gate $pad_low
gate_pad $n5_gate $pad_mid

# word line gates: WLS pads beyond the ends of the strip, WLQ pads above N9 and N7
set n10_gate [gate_x $strip_a N10]
set n8_gate [gate_x $strip_a N8]
set bln_x [contact_x $strip_n9 BLN]
set bl_x [expr {$foot_vss_x + 1.0}]
set wls_left [expr {$bln_x - 0.55}]
set wls_right [expr {$foot_vss_x + 0.465}]
set n9_gate [gate_x $strip_n9 N9]
set n7_gate [gate_x $strip_n7 N7]
set wlq_left [expr {$n9_gate + $rule(poly_width) / 2 + $rule(poly_space) + $rule(poly_pad) / 2 + 0.005}]
wire poly $rule(poly_width) [list $n10_gate $row1 $n10_gate $pad_low $wls_left $pad_low]
wire poly $rule(poly_width) [list $n8_gate $row1 $n8_gate $pad_low $wls_right $pad_low]
wire poly $rule(poly_width) [list $n9_gate [expr {$access_row + [lindex $size(N9) 0]}] $n9_gate $wlq_y $wlq_left $wlq_y]
wire poly $rule(poly_width) [list $n7_gate [expr {$access_row + [lindex $size(N7) 0]}] $n7_gate $wlq_y]
foreach {x y} [list $wls_left $pad_low $wls_right $pad_low $wlq_left $wlq_y $n7_gate $wlq_y] {
    gate_pad $x $y
    via 1 $x $y
    via 2 $x $y
    set long [expr {$rule(metal2_min_area) / $pad / 2}]
    rect m2 [expr {$x - $pad / 2}] [expr {$y - $long}] [expr {$x + $pad / 2}] [expr {$y + $long}]
}

# island gates: the fingers joined under the strip, with the pad under the finger nearest the S node
proc island_gates {strip row pad_y pad_finger} {
    global rule
    set xs {}
    foreach segment $strip {
        lassign $segment kind net device x1 x2
        if {$kind eq "gate"} {
            lappend xs [expr {($x1 + $x2) / 2}]
            rect poly $x1 $pad_y $x2 [expr {$row - $rule(poly_endcap)}]
            set length [expr {$x2 - $x1}]
        }
    }
    wire poly $length [list [lindex $xs 0] $pad_y [lindex $xs end] $pad_y]
    set pad_x [lindex $xs $pad_finger]
    gate_pad $pad_x $pad_y
    return $pad_x
}
set s0_pad_y [expr {$p6_row - 0.40}]
set p6_pad [island_gates $strip_p6 $p6_row $s0_pad_y end]
set p5_pad [island_gates $strip_p5 $p5_row $row2_contact 0]

# storage nodes on first metal, each within its own devices
set w $rule(metal1_width)
set s0_low [contact_x $strip_a S0]
set s0_high [contact_x $strip_p14 S0]
set s1_low [contact_x $strip_a S1]
set s1_high [contact_x $strip_p14 S1]
foreach {x y} [list $s0_low $row1_contact $s0_high $row2_contact $s1_low $row1_contact $s1_high $row2_contact] { contact_metal $x $y }
rect m1 [expr {min($s0_low, $s0_high) - $w / 2}] $row1_contact [expr {max($s0_low, $s0_high) + $w / 2}] $row2_contact
rect m1 [expr {min($s1_low, $s1_high) - $w / 2}] $row1_contact [expr {max($s1_low, $s1_high) + $w / 2}] $row2_contact
wire m1 $w [list $s0_low $pad_mid $n5_gate $pad_mid]
wire m1 $w [list $s0_high $row2_contact $p6_pad $row2_contact $p6_pad $s0_pad_y]
wire m1 $w [list $s1_low $row1_contact $s1_low $pad_low $n2_gate $pad_low]
wire m1 $w [list $s1_high $row2_contact $p5_pad $row2_contact]

set q_drain [contact_x $strip_p23 Q]
set q_access [contact_x $strip_n7 Q]
set q_island [contact_x $strip_p5 Q]
foreach {x y} [list $q_drain $row3_contact $q_access $access_low $q_island $q_pad_y] { contact_metal $x $y }
wire m1 $w [list $q_line $q_pad_y $q_island $q_pad_y]
wire m1 $w [list $q_drain $row3_contact $q_drain $q_pad_y]
wire m1 $w [list $q_access $access_low $q_access $q_pad_y]

set qb_drain [contact_x $strip_p23 QB]
set qb_access [contact_x $strip_n9 QB]
set qb_island [contact_x $strip_p6 QB]
foreach {x y} [list $qb_drain $row3_contact $qb_access $access_high $qb_island $qb_pad_y] { contact_metal $x $y }
wire m1 $w [list $qb_drain $row3_contact $qb_drain $qb_pad_y $qb_line $qb_pad_y]
wire m1 $w [list $qb_drain $qb_pad_y $qb_island $qb_pad_y]
wire m1 $w [list $qb_access $access_high $qb_access $qb_pad_y]

# feet: each island strip, its tap and its NMOS on one strap
set qb_feet [list [contact_x $strip_p6 qb_foot 0] [contact_x $strip_p6 qb_foot 1]]
set n6_foot [contact_x $strip_n6 qb_foot]
foreach x $qb_feet { contact_metal $x $foot_height }
contact_metal $qb_tap_x $foot_height
contact_metal $n6_foot $foot_contact
set riser [expr {$bln_x - 0.50}]
wire m1 $w [list $n6_foot $foot_contact $riser $foot_contact $riser $foot_height $qb_tap_x $foot_height]
set q_feet [list [contact_x $strip_p5 q_foot 0] [contact_x $strip_p5 q_foot 1]]
set n3_foot [contact_x $strip_n3 q_foot]
foreach x $q_feet { contact_metal $x $foot_height_q }
contact_metal $q_tap_x $foot_height_q
contact_metal $n3_foot $foot_contact
wire m1 $w [list $n3_foot $foot_contact $q_tap_x $foot_height_q]

# bitlines on metal2 over the height, each access contact on a short first metal jog
set bl_low [contact_x $strip_a BL]
set bln_low [contact_x $strip_a BLN]
set bl_high [contact_x $strip_n7 BL]
foreach {x y line} [list $bl_low $row1_contact $bl_x $bln_low $row1_contact $bln_x $bl_high $access_high $bl_x $bln_x $access_low $bln_x] {
    contact_metal $x $y
    wire m1 $w [list $x $y $line $y]
    via 1 $line $y
}
foreach x [list $bl_x $bln_x] { rect m2 [expr {$x - $line_width / 2}] 0 [expr {$x + $line_width / 2}] $tile_height }

# supplies: VDD up to the rail on the top edge, VSS down to the rail on the bottom edge
set n6_vss [contact_x $strip_n6 VSS]
foreach {x y} [list $vdd_x $row2_contact $vdd_x $branch_y $vdd_x $row3_contact] { contact_metal $x $y; via 1 $x $y }
wire m2 $line_width [list $vdd_x $row2_contact $vdd_x $tile_height]
via 2 $vdd_x $tile_height
foreach {x y} [list $vss_x $row1_vss $n6_vss $foot_contact $foot_vss_x $foot_contact] {
    contact_metal $x $y
    via 1 $x $y
    wire m2 $line_width [list $x $y $x 0]
    via 2 $x 0
}
foreach x [list $vss_x $foot_vss_x] { via 1 $x 0 }

# rails and word lines on metal3 across the tile
rect m3 $tile_left [expr {-$rail_width / 2}] $tile_right [expr {$rail_width / 2}]
rect m3 $tile_left [expr {$tile_height - $rail_width / 2}] $tile_right [expr {$tile_height + $rail_width / 2}]
foreach y [list $pad_low $wlq_y] { rect m3 $tile_left [expr {$y - $line_width / 2}] $tile_right [expr {$y + $line_width / 2}] }

# labels of the storage nodes
foreach {net x y} [list Q $q_drain $q_pad_y QB $qb_drain $row3_contact S0 $s0_high $row2_contact S1 $s1_high $row2_contact] {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $net center m1
}

# storage node spacing, within the tile and to its neighbours
proc images {box} {
    global tile_width tile_height
    lassign $box x1 y1 x2 y2
    set result [list $box]
    foreach shift [list $tile_width -$tile_width] {
        lappend result [list [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2]
    }
    lappend result [list $x1 [expr {-$y2}] $x2 [expr {-$y1}]]
    lappend result [list $x1 [expr {2 * $tile_height - $y2}] $x2 [expr {2 * $tile_height - $y1}]]
    return $result
}
proc spacing {first second} {
    set best 1e9
    foreach a $first {
        foreach b $second {
            foreach image [images $b] { set best [expr {min($best, [distance $a $image])}] }
        }
    }
    return $best
}
foreach pair {{Q QB} {Q S0} {Q S1} {QB S0} {QB S1} {S0 S1}} {
    lassign $pair first second
    set diffusion [spacing $regions($first) $regions($second)]
    set overall [spacing [concat $regions($first) $wells($first)] [concat $regions($second) $wells($second)]]
    puts [format "spacing %s %s: diffusion %.3f um, diffusion or well %.3f um" $first $second $diffusion $overall]
    if {$first eq "QB" && $overall < $rule(qb_storage_spacing) - 1e-6} {
        fail "QB is [format %.3f $overall] um from $second"
    }
}

# wells of different nets, within the tile and across its edges
set vdd_wells [list [list $vdd_well_left $bridge_bottom $vdd_well_right $tile_height] \
    [list $neck_left 0 $neck_right $bridge_top] [list $neck_left $bridge_bottom $vdd_well_left $bridge_top]]
set island_wells [concat $wells(Q) $wells(QB)]
set nearest [spacing $vdd_wells $island_wells]
set nearest [expr {min($nearest, [spacing $wells(Q) $wells(QB)])}]
foreach well $island_wells {
    foreach image [lrange [images $well] 1 end] { set nearest [expr {min($nearest, [distance $well $image])}] }
}
if {$nearest < $rule(nwell_other_net_space) - 1e-6} {
    fail "p-well between wells of different nets is [format %.3f $nearest] um, under NW.b1"
}

# column of mirrored tiles, the left edge of the tile at x = 0
load athrix_column
set shift [expr {-$tile_left}]
for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2} {
        getcell hrlp16t_tile v child 0 0 parent $shift [expr {($row + 1) * $tile_height}]
    } else {
        getcell hrlp16t_tile child 0 0 parent $shift [expr {$row * $tile_height}]
    }
    identify xcell$row
}
set column_height [expr {$rows * $tile_height}]

# supply straps on metal4, through the rails at every row edge
set bottom [expr {-$rail_width / 2}]
set top [expr {$column_height + $rail_width / 2}]
set vdd_strap_x [expr {$vdd_x + $shift}]
set vss_strap_x [expr {$foot_vss_x + $shift}]
if {abs($vdd_strap_x - $vss_strap_x) - $strap_width < $rule(wide_metal_space)} { fail "supply straps too close" }
rect m4 [expr {$vdd_strap_x - $strap_width / 2}] $bottom [expr {$vdd_strap_x + $strap_width / 2}] $top
rect m4 [expr {$vss_strap_x - $strap_width / 2}] $bottom [expr {$vss_strap_x + $strap_width / 2}] $top
for {set row 0} {$row <= $rows} {incr row} {
    set x [expr {$row % 2 ? $vdd_strap_x : $vss_strap_x}]
    square v3 $x [expr {$row * $tile_height}] $rule(via_drawn)
}

# ports
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
}
pin BL m2 [expr {$bl_x + $shift - 0.1}] 0 [expr {$bl_x + $shift + 0.1}] 0.3
pin BLN m2 [expr {$bln_x + $shift - 0.1}] 0 [expr {$bln_x + $shift + 0.1}] 0.3
set half_line [expr {$line_width / 2}]
for {set row 0} {$row < $rows} {incr row} {
    foreach {net line} [list WLS $pad_low WLQ $wlq_y] {
        set y [expr {$row % 2 ? ($row + 1) * $tile_height - $line : $row * $tile_height + $line}]
        pin $net$row m3 0 [expr {$y - $half_line}] 0.3 [expr {$y + $half_line}]
        pin $net$row m3 [expr {$tile_width - 0.3}] [expr {$y - $half_line}] $tile_width [expr {$y + $half_line}]
    }
}
pin VDD m4 [expr {$vdd_strap_x - 0.3}] $bottom [expr {$vdd_strap_x + 0.3}] [expr {$bottom + 0.4}]
pin VSS m4 [expr {$vss_strap_x - 0.3}] [expr {-0.2}] [expr {$vss_strap_x + 0.3}] 0.2

puts [format "tile %.3f x %.3f um, %.2f um2" $tile_width $tile_height [expr {$tile_width * $tile_height}]]
puts [format "column %.3f x %.3f um" $tile_width [expr {$column_height + $rail_width}]]

select top cell
gds write athrix_column
quit -noprompt
