# device sizes of cells/hrlp16t.sch, w and l in um
array set size {
    P1 {0.4 0.2}   P4 {0.4 0.2}   P2 {1.0 0.2}   P3 {1.0 0.2}
    P5 {4.0 0.2}   P6 {4.0 0.2}
    N1 {0.8 0.13}  N2 {0.8 0.13}  N4 {0.8 0.13}  N5 {0.8 0.13}
    N3 {0.2 0.13}  N6 {0.2 0.13}
    N7 {0.5 0.13}  N9 {0.5 0.13}  N8 {0.3 0.13}  N10 {0.3 0.13}
}

# design rules, um
set rule(active_space) 0.21
set rule(contact) 0.16
set rule(contact_enclosure) 0.07
set rule(contact_gate_space) 0.11
set rule(poly_endcap) 0.18
set rule(poly_space) 0.18
set rule(poly_pad) 0.30
set rule(poly_contact_active_space) 0.14
set rule(poly_active_space) 0.07
set rule(nwell_enclosure) 0.31
set rule(nwell_ndiff_space) 0.31
set rule(nwell_other_net_space) 1.8
set rule(via) 0.19
set rule(via_drawn) 0.20
set rule(active_gate_overhang) 0.23
set rule(active_min_area) 0.122
set rule(metal1_min_area) 0.09
set rule(via_side) 0.005
set rule(via_end) 0.05
set rule(metal1_space) 0.18
set rule(metal2_space) 0.21
set rule(wide_metal_space) 0.24
set rule(latchup_tie_distance) 20.0
set rule(island_well) 2.30
set rule(qb_storage_spacing) 2.0

# plan of the tile, um
set tap 0.30
set tap_long [expr {ceil($rule(active_min_area) / $tap / 0.05) * 0.05}]
set pad_width 0.25
set pad_height [expr {ceil($rule(metal1_min_area) / $pad_width / 0.01) * 0.01}]
set tap_space 0.30
set strip_space 0.25
if {$strip_space < $rule(active_space)} { fail "strips closer than the active spacing" }
set left_margin 0.5
set lane_pitch [expr {$rule(via_drawn) + 2 * $rule(via_side) + $rule(metal1_space)}]
set lane_first 0.25
set lane_order {WLQ WLS S1 S0 QB Q}
set rail_width 0.40
set stub_width [expr {$rule(via) + 2 * $rule(via_side)}]
set strap_width 0.60
set tie_inset 0.35
set island_tap_rise 0.6
set bitline_lane_rise 0.5
set rows 16

# every coordinate stays on the 5 nm grid
proc on_grid {value} { return [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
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

# vertical plan
set index 0
foreach net $lane_order {
    set lane($net) [expr {$lane_first + $index * $lane_pitch}]
    incr index
}
set device_y [expr {$lane(Q) + $rule(poly_pad) / 2 + $rule(poly_contact_active_space)}]
set widest 0
foreach name [array names size] { set widest [expr {max($widest, [lindex $size($name) 0])}] }
set well_top [expr {$device_y + $widest + $rule(nwell_enclosure)}]
set tile_height [on_grid [expr {$well_top + $rule(nwell_other_net_space) / 2}]]
set contact_y [expr {$device_y + $rule(contact_enclosure) + $rule(contact) / 2}]
set tie_y [expr {$tile_height - $tie_inset}]

# BL and BLN lanes on metal3 are kept far apart to avoid coupling between them
set lane(BL) [expr {$contact_y + $bitline_lane_rise}]
set lane(BLN) [on_grid [expr {($rail_width / 2 + $lane(BL)) / 2}]]
if {$tile_height - $rail_width / 2 - $lane(BL) - $stub_width / 2 < $rule(wide_metal_space)
        || $lane(BLN) - $stub_width / 2 - $rail_width / 2 < $rule(wide_metal_space)} {
    fail "bitline lanes too close to the supply rails"
}

# strip plan: regions and gates along x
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
            set length [expr {$rule(contact) + 2 * $rule(contact_gate_space)}]
        }
        lappend plan [list $kind [lindex $segment 1] {} $x [expr {$x + $length}] $before $after]
        set x [expr {$x + $length}]
    }
    return $plan
}

proc plan_end {plan} { return [lindex $plan end 4] }

# draw a strip and record its terminals and storage diffusions
proc draw_strip {diffusion plan} {
    global rule device_y contact_y lane terminals regions ndiff_boxes
    set cut [dict get {ndiff ndc pdiff pdc} $diffusion]
    foreach segment $plan {
        lassign $segment kind net device x1 x2 before after
        set middle [expr {($x1 + $x2) / 2}]
        if {$kind eq "gate"} {
            rect $diffusion $x1 $device_y $x2 [expr {$device_y + $before}]
            rect poly $x1 $lane($net) $x2 [expr {$device_y + $before + $rule(poly_endcap)}]
            square poly $middle $lane($net) $rule(poly_pad)
            square pc $middle $lane($net) $rule(contact)
            lappend terminals [list $net $middle gate]
            continue
        }
        # a jog in width stays clear of the wider gate by the overhang rule
        set jog $middle
        set clear [expr {max($rule(active_gate_overhang), $rule(contact_gate_space) + $rule(contact))}]
        if {$before > $after} { set jog [expr {$x1 + $clear}] }
        if {$after > $before} { set jog [expr {$x2 - $clear}] }
        if {$x1 == [lindex $plan 0 3] && $before > $after} { set jog [expr {$x2 - $rule(poly_active_space)}] }
        if {$x2 == [lindex $plan end 4] && $after > $before} { set jog [expr {$x1 + $rule(poly_active_space)}] }
        rect $diffusion $x1 $device_y $jog [expr {$device_y + $before}]
        rect $diffusion $jog $device_y $x2 [expr {$device_y + $after}]
        if {$diffusion eq "ndiff"} { lappend ndiff_boxes [list $x1 $device_y $x2 [expr {$device_y + max($before, $after)}]] }
        if {$kind eq "contact"} {
            set x $middle
            if {$x1 == [lindex $plan 0 3]} { set x [expr {$x1 + $rule(contact_enclosure) + $rule(contact) / 2}] }
            if {$x2 == [lindex $plan end 4]} { set x [expr {$x2 - $rule(contact_enclosure) - $rule(contact) / 2}] }
            square $cut $x $contact_y $rule(contact)
            lappend terminals [list $net $x contact]
            lappend regions($net) [list $x1 $device_y $jog [expr {$device_y + $before}]]
            lappend regions($net) [list $jog $device_y $x2 [expr {$device_y + $after}]]
        }
    }
}

proc draw_tap {kind x y net width height} {
    global rule terminals
    rect $kind [expr {$x - $width / 2}] [expr {$y - $rule(contact) / 2 - $rule(contact_enclosure)}] \
        [expr {$x + $width / 2}] [expr {$y - $rule(contact) / 2 - $rule(contact_enclosure) + $height}]
    square ${kind}c $x $y $rule(contact)
    lappend terminals [list $net $x $kind $y]
}

# a PMOS in its own n-well, tapped to its foot; returns the right edge of the well
proc draw_island {left foot gate device source} {
    global rule tap tap_space tap_long contact_y island_tap_rise
    set strip [plan_strip [expr {$left + $rule(nwell_enclosure)}] [list [list contact $foot] [list gate $gate $device] [list contact $source]]]
    draw_strip pdiff $strip
    set x [expr {[plan_end $strip] + $tap_space + $tap / 2}]
    draw_tap ntap $x [expr {$contact_y + $island_tap_rise}] $foot $tap $tap_long
    return [expr {max($x + $tap / 2 + $rule(nwell_enclosure), $left + $rule(island_well))}]
}

# cell tile
drc off
units microns
load hrlp16t_tile
set terminals {}
set ndiff_boxes {}

set x $left_margin
set strip_a [plan_strip $x {
    {contact BLN} {gate WLS N10} {contact S0} {gate Q N1} {bare} {gate S1 N2} {contact VSS}
    {gate S0 N5} {bare} {gate QB N4} {contact S1} {gate WLS N8} {contact BL}
}]
draw_strip ndiff $strip_a

set vdd_well_left [expr {[plan_end $strip_a] + $rule(nwell_ndiff_space)}]
set x [expr {$vdd_well_left + $rule(nwell_enclosure)}]
set strip_p14 [plan_strip $x {{contact S0} {gate Q P1} {contact VDD} {gate QB P4} {contact S1}}]

# the ntap sits in the gap that keeps P3's QB drain clear of S0 and S1
set strip_p23 [plan_strip 0 {{contact Q} {gate QB P2} {contact VDD} {gate Q P3} {contact QB}}]
set qb_offset [lindex $strip_p23 4 3]
set gap [expr {max(2 * $tap_space + $tap, $rule(qb_storage_spacing) - $qb_offset)}]
set x [expr {[plan_end $strip_p14] + $gap}]
set strip_p23 [plan_strip $x {{contact Q} {gate QB P2} {contact VDD} {gate Q P3} {contact QB}}]
draw_strip pdiff $strip_p14
draw_strip pdiff $strip_p23
draw_tap ntap [expr {[plan_end $strip_p14] + $gap / 2}] $contact_y VDD $tap $tap_long
set vdd_well_right [expr {[plan_end $strip_p23] + $rule(nwell_enclosure)}]

# access devices and the Q foot between the VDD well and the Q well, with
# room for BLN between N7 and N9
set bitline_space [expr {2 * ($stub_width + $rule(metal2_space)) - 2 * ($rule(contact_enclosure) + $rule(contact) / 2)}]
set x [expr {$vdd_well_right + $rule(nwell_ndiff_space)}]
set strip_n7 [plan_strip $x {{contact Q} {gate WLQ N7} {contact BL}}]
set strip_n9 [plan_strip [expr {[plan_end $strip_n7] + $bitline_space}] {{contact BLN} {gate WLQ N9} {contact QB}}]
set strip_n3 [plan_strip [expr {[plan_end $strip_n9] + $strip_space}] {{contact VSS} {gate QB N3} {contact q_foot}}]
draw_strip ndiff $strip_n7
draw_strip ndiff $strip_n9
draw_strip ndiff $strip_n3

set q_well_left [expr {max([plan_end $strip_n3] + $rule(nwell_ndiff_space), $vdd_well_right + $rule(nwell_other_net_space))}]
set q_well_right [draw_island $q_well_left q_foot S1 P5 Q]

# the QB foot and P6, kept on the far side of the Q well
set strip_n6 [plan_strip [expr {$q_well_right + $rule(nwell_ndiff_space)}] {{contact VSS} {gate Q N6} {contact qb_foot}}]
draw_strip ndiff $strip_n6

set qb_well_left [expr {max([plan_end $strip_n6] + $rule(nwell_ndiff_space), $q_well_right + $rule(nwell_other_net_space))}]
set qb_well_right [draw_island $qb_well_left qb_foot S0 P6 QB]

# the next column's S0 diffusion must stay clear of this QB well too
set s0_first [lindex $strip_a 2 3]
set tile_width [on_grid [expr {$qb_well_right + max($left_margin, $rule(qb_storage_spacing) - $s0_first)}]]

# wells
# Magic writes nBuLay under every tapped n-well and reads an island well under
# 2.28 um back as a pnp, so the q_foot and qb_foot wells are kept at least that size
set well_bottom [expr {min($device_y - $rule(nwell_enclosure), $well_top - $rule(island_well))}]
rect nwell $vdd_well_left 0 $vdd_well_right $tile_height
rect nwell $q_well_left $well_bottom $q_well_right $well_top
rect nwell $qb_well_left $well_bottom $qb_well_right $well_top
# the island wells are on q_foot and qb_foot, but each holds the Q or QB
# diffusion of its PMOS, so the spacing checks count them with Q and QB
foreach net {S0 S1} { set wells($net) {} }
set wells(Q) [list [list $q_well_left $well_bottom $q_well_right $well_top]]
set wells(QB) [list [list $qb_well_left $well_bottom $qb_well_right $well_top]]

# substrate ties under the VSS rail
set ties {}
foreach item $terminals {
    lassign $item net x kind
    if {$net eq "VSS" && $kind eq "contact"} {
        draw_tap ptap $x $tie_y VSS $tap_long $tap
        lappend ties [list $x $tie_y $x $tie_y]
    }
}
foreach box $ndiff_boxes {
    lassign $box x1 y1 x2 y2
    foreach corner [list [list $x1 $y1 $x1 $y1] [list $x2 $y2 $x2 $y2] [list $x1 $y2 $x1 $y2] [list $x2 $y1 $x2 $y1]] {
        set nearest 1e9
        foreach tie $ties { set nearest [expr {min($nearest, [distance $corner $tie])}] }
        if {$nearest > $rule(latchup_tie_distance)} { fail "n+ diffusion [format %.2f $nearest] um from a substrate tie" }
    }
}

# bitlines run between the two foot contacts of each well
proc terminal_x {net kind} {
    global terminals
    set found {}
    foreach item $terminals {
        if {[lindex $item 0] eq $net && [lindex $item 2] eq $kind} { lappend found [lindex $item 1] }
    }
    return $found
}
set bl_x [on_grid [expr {([lindex [terminal_x q_foot contact] 0] + [lindex [terminal_x q_foot contact] 1]) / 2}]]
set bln_x [on_grid [expr {([plan_end $strip_n7] + [lindex $strip_n9 0 3]) / 2}]]

# horizontal lanes on metal1
set via_pad_long [expr {$rule(via_drawn) + 2 * ($rule(via_end) - $rule(via_side))}]
set via_pad_short [expr {$rule(via_drawn) + 2 * $rule(via_side)}]
foreach net $lane_order {
    set xs {}
    foreach item $terminals {
        if {[lindex $item 0] eq $net && [lindex $item 2] in {gate contact}} { lappend xs [lindex $item 1] }
    }
    if {$net in {WLS WLQ}} {
        rect m1 0 [expr {$lane($net) - 0.08}] $tile_width [expr {$lane($net) + 0.08}]
    } else {
        rect m1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$lane($net) - 0.08}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$lane($net) + 0.08}]
        box [on_grid [expr {[tcl::mathfunc::min {*}$xs] - 0.1}]]um [on_grid $lane($net)]um [on_grid [expr {[tcl::mathfunc::min {*}$xs] - 0.1}]]um [on_grid $lane($net)]um
        label $net center m1
    }
}

# metal2 stubs from every contact to its lane, rail or bitline lane
proc stub {x y1 y2} {
    global rule
    set low [expr {min($y1, $y2) - $rule(via) / 2 - $rule(via_end)}]
    set high [expr {max($y1, $y2) + $rule(via) / 2 + $rule(via_end)}]
    rect m2 [expr {$x - $rule(via) / 2 - $rule(via_side)}] $low [expr {$x + $rule(via) / 2 + $rule(via_side)}] $high
}
proc via1 {x y} {
    global rule via_pad_long pad_width pad_height
    square v1 $x $y $rule(via_drawn)
    set bottom [expr {$y - $via_pad_long / 2}]
    rect m1 [expr {$x - $pad_width / 2}] $bottom [expr {$x + $pad_width / 2}] [expr {$bottom + $pad_height}]
}
proc via1_on_lane {x y} {
    global rule via_pad_long via_pad_short
    square v1 $x $y $rule(via_drawn)
    rect m1 [expr {$x - $via_pad_long / 2}] [expr {$y - $via_pad_short / 2}] [expr {$x + $via_pad_long / 2}] [expr {$y + $via_pad_short / 2}]
}
foreach item $terminals {
    lassign $item net x kind y
    if {$kind eq "gate"} continue
    if {$y eq ""} { set y $contact_y }
    switch -- $net {
        VDD { via1 $x $y; stub $x $y 0; square v2 $x 0 $rule(via_drawn) }
        VSS { via1 $x $y; stub $x $y $tile_height; square v2 $x $tile_height $rule(via_drawn) }
        Q - QB - S0 - S1 {
            if {$kind ne "contact"} continue
            via1 $x $y; stub $x $y $lane($net); via1_on_lane $x $lane($net)
        }
        BL - BLN { via1 $x $y; stub $x $y $lane($net); square v2 $x $lane($net) $rule(via_drawn) }
    }
}

# metal1 straps: feet in the device row, and each island tap to its foot
proc strap {x1 x2 y} {
    global via_pad_long
    rect m1 [expr {min($x1, $x2) - 0.105}] [expr {$y - $via_pad_long / 2}] [expr {max($x1, $x2) + 0.105}] [expr {$y + $via_pad_long / 2}]
}
foreach net {q_foot qb_foot} { strap {*}[terminal_x $net contact] $contact_y }

# the island tap sits above the source row, so its strap passes over the Q or QB contact
foreach item $terminals {
    lassign $item net x kind y
    if {$kind eq "ntap" && $net in {q_foot qb_foot}} {
        set foot_x [lindex [terminal_x $net contact] end]
        strap $foot_x $x $y
        rect m1 [expr {$foot_x - 0.105}] $contact_y [expr {$foot_x + 0.105}] $y
    }
}

# bitline lanes on metal3 out to the bitlines
foreach {net line_x} [list BL $bl_x BLN $bln_x] {
    set xs [concat [terminal_x $net contact] $line_x]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$lane($net) - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$lane($net) + 0.1}]
    square v2 $line_x $lane($net) $rule(via_drawn)
    rect m2 [expr {$line_x - $stub_width / 2}] 0 [expr {$line_x + $stub_width / 2}] $tile_height
}

# supply rails on metal3 along the tile edges, shared with the mirrored neighbours
rect m3 0 [expr {-$rail_width / 2}] $tile_width [expr {$rail_width / 2}]
rect m3 0 [expr {$tile_height - $rail_width / 2}] $tile_width [expr {$tile_height + $rail_width / 2}]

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
if {$q_well_left - $vdd_well_right < $rule(nwell_other_net_space) || $qb_well_left - $q_well_right < $rule(nwell_other_net_space)} {
    fail "p-well between wells of different nets is under NW.b1"
}
if {2 * ($tile_height - $well_top) < $rule(nwell_other_net_space) - 1e-6} {
    fail "wells of mirrored rows are under NW.b1"
}

# column of mirrored tiles
load athrix_column
for {set row 0} {$row < $rows} {incr row} {
    if {$row % 2} {
        getcell hrlp16t_tile v child 0 0 parent 0 [expr {($row + 1) * $tile_height}]
    } else {
        getcell hrlp16t_tile child 0 0 parent 0 [expr {$row * $tile_height}]
    }
    identify xcell$row
}
set column_height [expr {$rows * $tile_height}]

# supply straps
set bottom [expr {-$rail_width / 2}]
set top [expr {$column_height + $rail_width / 2}]
set vdd_strap_x [lindex [terminal_x VDD ntap] 0]
set vss_strap_x [lindex [terminal_x VSS contact] end]
if {abs($vdd_strap_x - $vss_strap_x) - $strap_width < $rule(wide_metal_space)} { fail "supply straps too close" }
rect m4 [expr {$vdd_strap_x - $strap_width / 2}] $bottom [expr {$vdd_strap_x + $strap_width / 2}] $top
rect m4 [expr {$vss_strap_x - $strap_width / 2}] $bottom [expr {$vss_strap_x + $strap_width / 2}] $top
for {set row 0} {$row <= $rows} {incr row} {
    set x [expr {$row % 2 ? $vss_strap_x : $vdd_strap_x}]
    square v3 $x [expr {$row * $tile_height}] $rule(via_drawn)
}

# ports
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
}
pin BL m2 [expr {$bl_x - 0.1}] 0 [expr {$bl_x + 0.1}] 0.3
pin BLN m2 [expr {$bln_x - 0.1}] 0 [expr {$bln_x + 0.1}] 0.3
for {set row 0} {$row < $rows} {incr row} {
    foreach net {WLS WLQ} {
        set y [expr {$row % 2 ? ($row + 1) * $tile_height - $lane($net) : $row * $tile_height + $lane($net)}]
        pin $net$row m1 0 [expr {$y - 0.08}] 0.3 [expr {$y + 0.08}]
        pin $net$row m1 [expr {$tile_width - 0.3}] [expr {$y - 0.08}] $tile_width [expr {$y + 0.08}]
    }
}
pin VDD m4 [expr {$vdd_strap_x - 0.3}] $bottom [expr {$vdd_strap_x + 0.3}] [expr {$bottom + 0.4}]
pin VSS m4 [expr {$vss_strap_x - 0.3}] [expr {$tile_height - 0.2}] [expr {$vss_strap_x + 0.3}] [expr {$tile_height + 0.2}]

puts [format "tile %.3f x %.3f um, %.2f um2" $tile_width $tile_height [expr {$tile_width * $tile_height}]]
puts [format "column %.3f x %.3f um" $tile_width [expr {$column_height + $rail_width}]]

select top cell
gds write athrix_column
quit -noprompt
