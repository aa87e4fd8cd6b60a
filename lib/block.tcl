# Ringed rows of devices on both sides of a routing channel

namespace eval lieflip {
    variable block_ports [dict create]
    variable track_pitch 0.6
    variable track_width 0.3
    variable channel_margin 0.6
    variable group_space 2.5
    variable member_space 1.0
}

# clearance from a group's members to its ring
#
# Magic grows the thick-oxide marker 0.185 um around every 5 V diffusion and closes
# gaps below 0.69 um. A p-tap ring at its smallest clearance half merges with the
# devices beside it and leaves a notch under the hvi.2a spacing, so the ring keeps
# its marker apart from theirs. An n-well ring is marked whole.
proc lieflip::group_clearance {kind} {
    if {$kind eq "p"} {
        return 1.1
    }
    return [lieflip::ring_clearance_min $kind]
}

# stubs of a placed cell, moved by an offset
proc lieflip::shift_stubs {stubs dx dy} {
    return [lmap stub $stubs {
        lassign $stub net layer x y
        list $net $layer [expr {$x + $dx}] [expr {$y + $dy}]
    }]
}

# metal1 or metal3 stub of a ring's net, from the ring's left side up past the ring
#
# A metal1 stub rises along the left side and through the corner. A metal3 stub
# leaves from a metal1 tab left of the ring, clear of the ring's mcon and of the
# stubs inside it.
proc lieflip::ring_stub {net layer left_x side_top top} {
    if {$layer eq "metal1"} {
        lieflip::paint_um metal1 [expr {$left_x - 0.16}] [expr {$side_top - 0.6}] \
            [expr {$left_x + 0.16}] $top
        return [list $net metal1 $left_x $top]
    }
    set tab_x [expr {$left_x - 0.55}]
    set tab_y [expr {$side_top - 0.6}]
    lieflip::paint_um metal1 [expr {$tab_x - 0.16}] [expr {$tab_y - 0.16}] $left_x [expr {$tab_y + 0.16}]
    lieflip::row_stub metal3 $tab_x [expr {$tab_y - 0.16}] $tab_y $top
    return [list $net metal3 $tab_x $top]
}

# draw one side of a block: groups of members left to right, each group in its ring
#
# A group is a dictionary of kind (p, n or none), net (the ring's), members (a list
# of {cell stubs}), and optionally space (before the group) and lift (of its
# members off the row's bottom). Returns the stubs and the offset of each member.
proc lieflip::block_row {caller name groups layer} {
    variable group_space
    variable member_space
    set width 0.41
    set well [lieflip::rules::get mv_nwell_over_ntap]

    lieflip::new_cell $name
    set stubs {}
    set places [dict create]
    set cursor [expr {1.5 + $width + $well}]
    set first 1
    foreach group $groups {
        set kind [dict get $group kind]
        set space $group_space
        if {[dict exists $group space]} {
            set space [dict get $group space]
        }
        if {!$first} {
            set cursor [expr {$cursor + $space}]
        }
        set first 0
        set margin 0.0
        if {$kind ne "none"} {
            set margin [expr {[lieflip::group_clearance $kind] + $width + ($kind eq "n" ? $well : 0)}]
        }
        set cursor [expr {$cursor + $margin}]
        set lift 0.0
        if {[dict exists $group lift]} {
            set lift [dict get $group lift]
        }

        # place the members side by side on the row's bottom
        set box {}
        foreach member [dict get $group members] {
            lassign $member cell member_stubs
            lassign [lieflip::cell_bbox $cell] x1 y1 x2 y2
            load $name -silent
            set dx [lieflip::to_grid [expr {$cursor - $x1}]]
            set dy [lieflip::to_grid [expr {$margin + $lift - $y1}]]
            lieflip::place $cell ${cell}_0 $dx $dy
            dict set places $cell [list $dx $dy]
            lappend stubs {*}[lieflip::shift_stubs $member_stubs $dx $dy]
            set placed [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
            if {$box eq ""} {
                set box $placed
            } else {
                lassign $box bx1 by1 bx2 by2
                lassign $placed px1 py1 px2 py2
                set box [list [expr {min($bx1, $px1)}] [expr {min($by1, $py1)}] \
                    [expr {max($bx2, $px2)}] [expr {max($by2, $py2)}]]
            }
            set cursor [expr {$x2 + $dx + $member_space}]
        }
        set cursor [expr {[lindex $box 2] + $margin}]

        # ring the group, open on the channel side where metal1 stubs cross it
        if {$kind ne "none"} {
            set box [lmap value $box {lieflip::to_grid $value}]
            set open [expr {$layer eq "metal1" ? "top" : ""}]
            set ring_name "${name}_ring[dict size $places]"
            lassign [lieflip::guard_ring $caller $kind [list -box $box -net [dict get $group net] \
                -clearance [lieflip::group_clearance $kind] -open $open -name $ring_name]] ring ring_ports
            load $name -silent
            lieflip::place $ring ${ring}_0 0 0
            set ring_top [expr {[lindex $box 3] + [lieflip::group_clearance $kind] + $width}]
            set left_x [lindex [dict get $ring_ports [dict get $group net]] 1]
            set side_top [expr {$ring_top - $width / 2.0}]
            set stub_top [expr {$ring_top + ($kind eq "n" ? $well : 0) + 0.3}]
            if {$layer eq "metal3"} {
                set stub_top [expr {$stub_top + 0.6}]
            }
            lappend stubs [lieflip::ring_stub [dict get $group net] $layer $left_x $side_top $stub_top]
        }
    }
    return [list $stubs $places]
}

# check the groups of both sides and count the stubs of each net, drawing nothing
proc lieflip::block_check {caller sides ports} {
    set counts [dict create]
    foreach {side layer} {bottom metal1 top metal3} {
        foreach group [dict get $sides $side] {
            if {[llength $group] % 2} {
                error "$caller: group \"$group\" is not a dictionary"
            }
            foreach key [dict keys $group] {
                if {$key ni {kind net members space lift}} {
                    error "$caller: group key \"$key\" is not one of kind, net, members, space, lift"
                }
            }
            if {![dict exists $group kind] || [dict get $group kind] ni {p n none}} {
                error "$caller: group kind must be one of p, n, none, in \"$group\""
            }
            foreach key {space lift} {
                if {[dict exists $group $key] && ![lieflip::is_number [dict get $group $key]]} {
                    error "$caller: group $key \"[dict get $group $key]\" is not a number in um"
                }
            }
            if {[dict get $group kind] ne "none"} {
                if {![dict exists $group net] || [dict get $group net] eq ""} {
                    error "$caller: a ringed group has no net"
                }
                dict incr counts [dict get $group net]
            }
            if {![dict exists $group members] || [llength [dict get $group members]] == 0} {
                error "$caller: a group on the $side has no member"
            }
            foreach member [dict get $group members] {
                lassign $member cell stubs
                if {[lsearch -exact [cellname list allcells] $cell] < 0} {
                    error "$caller: member $cell is not a drawn cell"
                }
                foreach stub $stubs {
                    lassign $stub net stub_layer
                    if {$stub_layer ne $layer} {
                        error "$caller: stub of $net in $cell is on $stub_layer, but the $side side takes $layer"
                    }
                    dict incr counts $net
                }
            }
        }
    }
    foreach port $ports {
        if {![dict exists $counts $port]} {
            error "$caller: port $port has no stub"
        }
    }
    dict for {net count} $counts {
        if {$count < 2 && $net ni $ports} {
            error "$caller: net $net has only one stub and is not a port"
        }
    }
}

# assign each net a track, left edge first, so that nets whose spans do not meet share one
proc lieflip::channel_tracks {spans ports} {
    set order {}
    dict for {net span} $spans {
        lappend order [list $net {*}$span]
    }
    set order [lsort -real -index 1 $order]
    set ends {}
    set tracks [dict create]
    foreach port $ports {
        dict set tracks $port [llength $ends]
        lappend ends 1e9
    }
    foreach entry $order {
        lassign $entry net low high
        if {$net in $ports} {
            continue
        }
        set chosen -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + 0.8 <= $low} {
                set chosen $k
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $high
        } else {
            lset ends $chosen $high
        }
        dict set tracks $net $chosen
    }
    return [list $tracks [llength $ends]]
}

proc lieflip::block {args} {
    set caller lieflip::block
    variable track_pitch
    variable track_width
    variable channel_margin
    set options [lieflip::parse_options $caller \
        {name "" bottom "" top "" ports "" channel 0 kit sky130A} $args {name}]
    dict with options {}
    lieflip::require_kit $kit $caller
    lieflip::block_check $caller [dict create bottom $bottom top $top] $ports

    # draw both sides, the top one upright for now
    lassign [lieflip::block_row $caller ${name}_bottom $bottom metal1] bottom_stubs bottom_places
    lassign [lieflip::block_row $caller ${name}_top $top metal3] top_stubs top_places
    lassign [lieflip::cell_bbox ${name}_bottom] bx1 by1 bx2 bottom_top
    lassign [lieflip::cell_bbox ${name}_top] tx1 ty1 tx2 top_height

    # gather the stubs of each net
    set spans [dict create]
    set all_stubs {}
    foreach side {bottom top} stubs [list $bottom_stubs $top_stubs] {
        foreach stub $stubs {
            lassign $stub net layer x y
            lappend all_stubs [list $side {*}$stub]
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
                dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
    }

    # size the channel
    lassign [lieflip::channel_tracks $spans $ports] tracks count
    set channel_bottom [lieflip::up_to_grid $bottom_top]
    set height [expr {2 * $channel_margin + $count * $track_pitch}]
    set height [lieflip::up_to_grid [expr {max($height, $channel)}]]
    set channel_top [expr {$channel_bottom + $height}]
    set flip_y [expr {$channel_top + $top_height}]
    set left [lieflip::to_grid [expr {min($bx1, $tx1)}]]
    set right [lieflip::to_grid [expr {max($bx2, $tx2)}]]

    # place both sides, the top one upside down
    lieflip::new_cell $name
    lieflip::place ${name}_bottom bottom 0 0
    lieflip::box_um 0 $flip_y 0 $flip_y
    getcell ${name}_top v child 0 0
    identify top

    # draw the tracks
    set half [expr {$track_width / 2.0}]
    set track_y [dict create]
    dict for {net track} $tracks {
        set y [lieflip::to_grid [expr {$channel_bottom + $channel_margin + ($track + 0.5) * $track_pitch}]]
        dict set track_y $net $y
        lassign [dict get $spans $net] low high
        set low [expr {$low - 0.2}]
        set high [expr {$high + 0.2}]
        if {$net in $ports} {
            set low [expr {min($low, $left)}]
            set high [expr {max($high, $right)}]
        }
        lieflip::paint_um metal2 $low [expr {$y - $half}] $high [expr {$y + $half}]
        dict set track_span $net [list $low $high]
    }

    # join each stub to its track
    set vias [dict create]
    foreach stub $all_stubs {
        lassign $stub side net layer x y
        set centre [dict get $track_y $net]
        if {$side eq "bottom"} {
            lieflip::paint_um metal1 [expr {$x - 0.16}] $y [expr {$x + 0.16}] [expr {$centre + $half}]
            lieflip::paint_um m2c [expr {$x - 0.13}] [expr {$centre - 0.13}] [expr {$x + 0.13}] [expr {$centre + 0.13}]
        } else {
            set y [expr {$flip_y - $y}]
            lieflip::paint_um metal3 [expr {$x - 0.165}] [expr {$centre - 0.165}] [expr {$x + 0.165}] $y
            lieflip::paint_um m3c [expr {$x - 0.14}] [expr {$centre - 0.14}] [expr {$x + 0.14}] [expr {$centre + 0.14}]
        }
        set key [list $side $net]
        set other_key [list [expr {$side eq "bottom" ? "top" : "bottom"}] $net]
        if {[dict exists $vias $other_key]} {
            foreach other [dict get $vias $other_key] {
                if {abs($other - $x) < 0.3} {
                    error "$caller: a via1 and a via2 of $net would overlap on its track at x = [format %.3f $x] um"
                }
            }
        }
        dict lappend vias $key $x
    }

    # label the ports at the left end of their tracks
    set port_places [dict create]
    foreach port $ports {
        set y [dict get $track_y $port]
        lassign [dict get $track_span $port] low high
        set place [list metal2 $low [expr {$y - $half}] [expr {$low + 0.6}] [expr {$y + $half}]]
        lieflip::pin $port $place
        dict set port_places $port [list metal2 $low [expr {$y - $half}] $high [expr {$y + $half}]]
    }
    variable block_ports
    dict set block_ports $name $port_places
    property lieflip_proc block
    property lieflip_tracks $count
    select top cell
    return [list $name $port_places [dict create bottom $bottom_places top $top_places \
        flip_y $flip_y channel [list $channel_bottom $channel_top] tracks $track_y]]
}

# rectangle of a member of a block in the block's coordinates
proc lieflip::block_rect {layout side cell rect} {
    lassign $rect layer x1 y1 x2 y2
    lassign [dict get $layout $side $cell] dx dy
    if {$side eq "bottom"} {
        return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    set flip [dict get $layout flip_y]
    return [list $layer [expr {$x1 + $dx}] [expr {$flip - $y2 - $dy}] [expr {$x2 + $dx}] [expr {$flip - $y1 - $dy}]]
}

# power switch with stubs for its gate and its drain, as a member of a block side
#
# The gate stub rises from the gate pad on the switch's left and the drain stub
# from the first drain column, or on metal3 straight from the drain strap. The
# source strap has no stub, because it carries the switch's current to a bus.
proc lieflip::switch_member {args} {
    set caller lieflip::switch_member
    set known [dict merge $lieflip::switch_options {stubs metal1 gate_net "" drain_net "" member ""}]
    set options [lieflip::parse_options $caller $known $args \
        {type width finger length current gate_net drain_net member}]
    set switch_options [dict remove $options stubs gate_net drain_net member]
    dict with options {}
    if {$stubs ni {metal1 metal3}} {
        error "$caller: stubs must be metal1 or metal3, not \"$stubs\""
    }
    set plan [lieflip::switch_plan $caller $switch_options 0]
    set switch_args {}
    dict for {key value} $switch_options {
        lappend switch_args -$key $value
    }
    lassign [lieflip::power_switch {*}$switch_args] switch ports
    lassign [lieflip::cell_bbox $switch] x1 y1 x2 y2

    lieflip::new_cell $member
    lieflip::place $switch switch 0 0
    set top [expr {$y2 + [lieflip::row_stub_reach $stubs]}]
    set jog [expr {$y2 + 0.3}]

    # raise the gate from its pad
    lassign [dict get $ports G] layer gx1 gy1 gx2 gy2
    set gate_x [expr {($gx1 + $gx2) / 2.0}]
    lieflip::row_stub $stubs $gate_x $gy1 $jog $top
    set result [list [list $gate_net $stubs $gate_x $top]]

    # raise the drain from its first column or its strap
    set drain_x [lindex [dict get $plan columns] 1]
    lassign [dict get $ports D] layer dx1 dy1 dx2 dy2
    if {$stubs eq "metal1"} {
        set half [expr {[dict get $plan column_width] / 2.0}]
        lieflip::paint_um metal1 [expr {$drain_x - $half}] $dy1 [expr {$drain_x + $half}] $top
    } else {
        set middle [expr {($dy1 + $dy2) / 2.0}]
        lieflip::paint_um m3c [expr {$drain_x - 0.14}] [expr {$middle - 0.14}] \
            [expr {$drain_x + 0.14}] [expr {$middle + 0.14}]
        lieflip::paint_um metal3 [expr {$drain_x - 0.165}] [expr {$middle - 0.165}] \
            [expr {$drain_x + 0.165}] $top
    }
    lappend result [list $drain_net $stubs $drain_x $top]
    property lieflip_proc switch_member
    select top cell
    return [list $member $result $ports]
}

# join tracks that end on the right of one block to tracks that start on the left of another
#
# Each net runs on metal2 from its left track into the gap, up or down on metal3 and
# on metal2 into its right track. The two blocks' tracks must lie in separate
# heights, so that no metal2 run of one side crosses one of the other.
proc lieflip::join_tracks {left right nets} {
    set caller lieflip::join_tracks
    set left_ys {}
    set right_ys {}
    set gap_left -1e9
    set gap_right 1e9
    foreach net $nets {
        foreach side {left right} {
            if {![dict exists [set $side] $net]} {
                error "$caller: the $side block has no track for $net"
            }
        }
        lassign [dict get $left $net] layer lx1 ly1 lx2 ly2
        lassign [dict get $right $net] layer rx1 ry1 rx2 ry2
        lappend left_ys $ly1 $ly2
        lappend right_ys $ry1 $ry2
        set gap_left [expr {max($gap_left, $lx2)}]
        set gap_right [expr {min($gap_right, $rx1)}]
    }
    set below [expr {[tcl::mathfunc::max {*}$left_ys] + 0.6 <= [tcl::mathfunc::min {*}$right_ys]}]
    set above [expr {[tcl::mathfunc::max {*}$right_ys] + 0.6 <= [tcl::mathfunc::min {*}$left_ys]}]
    if {!$below && !$above} {
        error "$caller: the tracks of the two blocks share heights"
    }
    set pitch 1.0
    set needed [expr {([llength $nets] + 1) * $pitch}]
    if {$gap_right - $gap_left < $needed} {
        error "$caller: the gap of [format %.3f [expr {$gap_right - $gap_left}]] um between the blocks is below the $needed um that [llength $nets] nets need"
    }

    # run each net through the gap at its own column
    set column [expr {$gap_left + $pitch}]
    foreach net $nets {
        lassign [dict get $left $net] layer lx1 ly1 lx2 ly2
        lassign [dict get $right $net] layer rx1 ry1 rx2 ry2
        lieflip::paint_um metal2 [expr {$lx2 - 0.3}] $ly1 [expr {$column + 0.3}] $ly2
        lieflip::paint_um metal2 [expr {$column - 0.3}] $ry1 [expr {$rx1 + 0.3}] $ry2
        set low [expr {min($ly1, $ry1)}]
        set high [expr {max($ly2, $ry2)}]
        lieflip::paint_um metal3 [expr {$column - 0.165}] [expr {$low - 0.035}] \
            [expr {$column + 0.165}] [expr {$high + 0.035}]
        foreach y [list [expr {($ly1 + $ly2) / 2.0}] [expr {($ry1 + $ry2) / 2.0}]] {
            lieflip::paint_um m3c [expr {$column - 0.14}] [expr {$y - 0.14}] \
                [expr {$column + 0.14}] [expr {$y + 0.14}]
        }
        set column [expr {$column + $pitch}]
    }
}

# place an element and its bias side by side in a new test cell and join their tracks
#
# The bias stands right of the element and high enough that its channel lies above
# the element's. The element's ports are labelled again in the new cell, on their
# own metal at the element's left.
proc lieflip::element_test {name element bias nets pins} {
    set element_ports [lieflip::cell_ports $element]
    set bias_ports [lieflip::cell_ports $bias]
    lassign [lieflip::cell_bbox $element] ex1 ey1 ex2 ey2
    lassign [lieflip::cell_bbox $bias] bx1 by1 bx2 by2
    set element_top -1e9
    foreach port [dict values $element_ports] {
        set element_top [expr {max($element_top, [lindex $port 4])}]
    }
    set bias_bottom 1e9
    foreach net $nets {
        set bias_bottom [expr {min($bias_bottom, [lindex [dict get $bias_ports $net] 2])}]
    }
    set gap [expr {([llength $nets] + 2) * 1.0}]
    set dx [lieflip::to_grid [expr {$ex2 + $gap - $bx1}]]
    set dy [lieflip::to_grid [expr {$element_top + 1.0 - $bias_bottom}]]

    lieflip::new_cell $name
    lieflip::place $element element 0 0
    lieflip::place $bias bias $dx $dy
    set left [dict create]
    set right [dict create]
    foreach net $nets {
        dict set left $net [dict get $element_ports $net]
        dict set right $net [lindex [lieflip::shift_ports [dict create $net [dict get $bias_ports $net]] [list $dx $dy]] 1]
    }
    lieflip::join_tracks $left $right $nets
    foreach pin $pins {
        lassign [dict get $element_ports $pin] layer x1 y1 x2 y2
        lieflip::pin $pin [list $layer $x1 $y1 [expr {min($x2, $x1 + 1.0)}] $y2]
    }
}

# ports of a cell that lieflip::block drew in this session, as {net {layer x1 y1 x2 y2}}
#
# A port's rectangle is its whole track, or the bus that the cell script recorded
# with lieflip::record_port.
proc lieflip::cell_ports {cell} {
    variable block_ports
    if {![info exists block_ports] || ![dict exists $block_ports $cell]} {
        error "lieflip::cell_ports: $cell was not drawn by lieflip::block in this session"
    }
    return [dict get $block_ports $cell]
}

# record a port that a cell script draws on a block after lieflip::block
proc lieflip::record_port {cell net place} {
    variable block_ports
    dict set block_ports $cell $net $place
}
