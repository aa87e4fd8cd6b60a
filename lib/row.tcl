# Row of gate fingers with dummies, for the pair and the mirror

namespace eval lieflip {
    variable row_strap_width 0.32
    variable row_bar_to_strap 0.1
}

# distance from the diffusion to a gate bar
#
# The dummy gate contact sits 0.24 um below the diffusion, so it clears the p+
# implant around a PMOS diffusion (licon.9), and the bar keeps the poly spacing
# below that contact's pad with 0.04 um in hand.
proc lieflip::row_bar_gap {} {
    set contact [lieflip::rules::get licon_size]
    set pad [expr {0.24 + $contact + [lieflip::rules::get poly_over_licon_end]}]
    return [lieflip::up_to_grid [expr {$pad + [lieflip::rules::get poly_space] + 0.04}]]
}

# distance from the bottom of a row cell to its diffusion
proc lieflip::row_diff_bottom {} {
    variable row_strap_width
    variable gate_bar_height
    variable row_bar_to_strap
    return [expr {$row_strap_width + $row_bar_to_strap + $gate_bar_height + [lieflip::row_bar_gap]}]
}

# widest finger of a row whose middle stays within the latch-up distance of its ring
#
# The ring is taken at the larger of the two default clearances, and the reach keeps
# 0.5 um in hand below the rule.
proc lieflip::row_finger_max {} {
    set ring [expr {max([lieflip::ring_clearance_min p], [lieflip::ring_clearance_min n])}]
    set reach [expr {[lieflip::rules::get latchup_tap_distance] - [lieflip::row_diff_bottom] - $ring - 0.5}]
    return [lieflip::to_grid [expr {2.0 * $reach}]]
}

# gate and column nets of a row of two-finger units with a dummy at both ends
#
# Each unit is {gate drain}: two fingers of the gate net on either side of one
# drain column, between source columns.
proc lieflip::row_order {units} {
    set gates [list ""]
    set columns [list S S]
    foreach unit $units {
        lassign $unit gate drain
        lappend gates $gate $gate
        lappend columns $drain S
    }
    lappend gates ""
    lappend columns S
    return [list $gates $columns]
}

# read the options of a row proc and check the ones that every row shares
#
# The count option (fingers or ratio) is left to the caller. Returns the options
# with the device type in its short form.
proc lieflip::row_options {caller count arguments what} {
    set options [lieflip::parse_options $caller \
        [dict create type "" width "" length "" $count "" name "" kit sky130A] \
        $arguments [list type width length $count]]
    dict with options {}
    lieflip::require_kit $kit $caller
    dict set options type [lieflip::device_type $caller $type]
    lieflip::require_length $caller $what $width
    lieflip::require_length $caller "gate length" $length
    lieflip::require_rule $caller "gate length" $length gate_length_min
    return $options
}

# width of each finger when a width is split into a number of fingers
#
# Refuses fingers off the grid, below difftap.2 or past row_finger_max.
proc lieflip::row_finger {caller what width count} {
    set finger [expr {double($width) / $count}]
    set split "$what $width um splits into $count fingers of [format %g $finger] um"
    if {![lieflip::on_grid $finger]} {
        error "$caller: $split, which are off the $lieflip::rules::grid um grid"
    }
    set finger [format %g [lieflip::to_grid $finger]]
    set minimum [lieflip::rules::get channel_width_min]
    if {$finger < $minimum - 1e-9} {
        error "$caller: $split, below the [format %g $minimum] um of [lieflip::rules::name channel_width_min]"
    }
    set maximum [lieflip::row_finger_max]
    if {$finger > $maximum + 1e-9} {
        error "$caller: $split, above $maximum um, so the middle of a finger would lie more than [lieflip::rules::get latchup_tap_distance] um from the ring ([lieflip::rules::name latchup_tap_distance])"
    }
    return $finger
}

# column centres, source-drain span and diffusion ends of a row of columns
proc lieflip::row_geometry {length count} {
    set contact [lieflip::rules::get licon_size]
    set half_contact [expr {$contact / 2.0}]
    set column_width 0.32
    set column_space [lieflip::rules::get m1_space]

    # space the columns
    set source_drain [expr {max($contact + 2 * [lieflip::rules::get licon_to_gate], \
        2 * [lieflip::up_to_grid [expr {($column_width + $column_space - $length) / 2.0}]])}]
    set pitch [expr {$length + $source_drain}]
    set first [lieflip::up_to_grid [expr {max(0.32 + $column_space + $column_width / 2.0, 0.58)}]]
    set x {}
    for {set k 0} {$k < $count} {incr k} {
        lappend x [expr {$first + $k * $pitch}]
    }

    # end the diffusion past the end contacts
    set diff_left [expr {$first - $half_contact - [lieflip::rules::get diff_over_licon_end]}]
    set diff_right [expr {[lindex $x end] + $half_contact + [lieflip::rules::get diff_over_licon_end]}]
    return [dict create x $x source_drain $source_drain diff_left $diff_left diff_right $diff_right]
}

# draw a row of fingers into the edit cell
#
# gates holds the net of each finger ("" for a dummy), columns the net of each
# diffusion column, one more than the fingers. A dummy is allowed only at either end,
# between two columns of the middle net, and its gate is tied to the outer column.
# The bars carry the gates of top_gate and bottom_gate, the metal2 straps the
# columns of top_strap, bottom_strap and middle. A column of a gate net is joined to
# that gate's bar. Returns the ports as {net {layer x1 y1 x2 y2}}.
proc lieflip::draw_row {type finger length gates columns top_gate bottom_gate \
        top_strap bottom_strap middle} {
    set layers [dict get $lieflip::device_layers $type]
    set contact [lieflip::rules::get licon_size]
    set half_contact [expr {$contact / 2.0}]
    set column_width 0.32
    set strap_width $lieflip::row_strap_width
    set bar_height $lieflip::gate_bar_height

    # place the columns
    set geometry [lieflip::row_geometry $length [llength $columns]]
    dict with geometry {}

    # stack the rows from the bottom strap up
    set gap [lieflip::row_bar_gap]
    set bottom_strap_y 0.0
    set bottom_bar [expr {$strap_width + $lieflip::row_bar_to_strap}]
    set diff_bottom [lieflip::row_diff_bottom]
    set diff_top [expr {$diff_bottom + $finger}]
    set top_bar [expr {$diff_top + $gap}]
    set top_strap_y [expr {$top_bar + $bar_height + $lieflip::row_bar_to_strap}]
    set middle_y [lieflip::to_grid [expr {($diff_bottom + $diff_top - $strap_width) / 2.0}]]
    set endcap [lieflip::rules::get poly_endcap]

    # draw the diffusion and the fingers
    lieflip::paint_um [dict get $layers diff] $diff_left $diff_bottom $diff_right $diff_top
    set bar_right [dict create]
    for {set k 0} {$k < [llength $gates]} {incr k} {
        set net [lindex $gates $k]
        set left [expr {[lindex $x $k] + $source_drain / 2.0}]
        set right [expr {$left + $length}]
        if {$net eq ""} {
            set y1 [expr {$diff_bottom - 0.24 - $contact - [lieflip::rules::get poly_over_licon_end]}]
            set y2 [expr {$diff_top + $endcap}]
        } elseif {$net eq $top_gate} {
            set y1 [expr {$diff_bottom - $endcap}]
            set y2 [expr {$top_bar + $bar_height}]
            dict set bar_right $net $right
        } elseif {$net eq $bottom_gate} {
            set y1 $bottom_bar
            set y2 [expr {$diff_top + $endcap}]
            dict set bar_right $net $right
        } else {
            error "lieflip::draw_row: finger net $net has no bar"
        }
        lieflip::paint_um poly $left $y1 $right $y2

        # tie a dummy gate to its outer column
        if {$net eq ""} {
            set outer [lindex $x [expr {$k == 0 ? 0 : $k + 1}]]
            set middle_x [expr {($left + $right) / 2.0}]
            set c1 [expr {$diff_bottom - 0.24 - $contact}]
            set c2 [expr {$diff_bottom - 0.24}]
            lieflip::paint_um pc [expr {$middle_x - $half_contact}] $c1 \
                [expr {$middle_x + $half_contact}] $c2
            set reach [expr {$half_contact + [lieflip::rules::get li_over_licon_end]}]
            set li1 [expr {min($outer - $half_contact, $middle_x - $reach)}]
            set li2 [expr {max($outer + $half_contact, $middle_x + $reach)}]
            lieflip::paint_um locali $li1 $c1 $li2 $c2
            lieflip::paint_um locali [expr {$outer - $half_contact}] $c1 \
                [expr {$outer + $half_contact}] $diff_bottom
        }
    }

    # draw the gate bars with their pads on the left
    set ports [dict create]
    foreach net [list $bottom_gate $top_gate] bar [list $bottom_bar $top_bar] {
        if {$net eq ""} {
            continue
        }
        lassign [lieflip::gate_bar $bar [dict get $bar_right $net]] pc_bottom pc_top pad
        dict set ports $net [list metal1 {*}$pad]
        dict set bar_span $net [list $bar $pc_bottom $pc_top]
    }

    # draw the columns and their vias
    set via_inset [expr {($column_width - 0.26) / 2.0}]
    set strap_span [dict create]
    for {set k 0} {$k < [llength $columns]} {incr k} {
        set net [lindex $columns $k]
        set column [lindex $x $k]
        set x1 [expr {$column - $half_contact}]
        set x2 [expr {$column + $half_contact}]
        set m1 [expr {$column - $column_width / 2.0}]
        set m2 [expr {$column + $column_width / 2.0}]
        lieflip::paint_um [dict get $layers diffc] $x1 [expr {$diff_bottom + 0.06}] \
            $x2 [expr {$diff_top - 0.06}]
        lieflip::paint_um locali $x1 [expr {$diff_bottom - 0.02}] $x2 [expr {$diff_top + 0.02}]
        lieflip::paint_um mcon $x1 [expr {$diff_bottom + 0.06}] $x2 [expr {$diff_top - 0.06}]
        if {$net eq $middle} {
            set y1 $diff_bottom
            set y2 $diff_top
            set via $middle_y
        } elseif {$net eq $top_strap} {
            set y1 $diff_bottom
            set y2 [expr {$top_strap_y + $strap_width}]
            set via $top_strap_y
        } elseif {$net eq $bottom_strap} {
            set y1 $bottom_strap_y
            set y2 $diff_top
            set via $bottom_strap_y
        } elseif {$net eq $bottom_gate} {
            lassign [dict get $bar_span $net] bar pc_bottom pc_top
            set y1 $bar
            set y2 $diff_top
            set via ""
            lieflip::paint_um mcon $x1 $pc_bottom $x2 $pc_top
        } elseif {$net eq $top_gate} {
            lassign [dict get $bar_span $net] bar pc_bottom pc_top
            set y1 $diff_bottom
            set y2 [expr {$bar + $bar_height}]
            set via ""
            lieflip::paint_um mcon $x1 $pc_bottom $x2 $pc_top
        } else {
            error "lieflip::draw_row: column net $net has no strap"
        }
        lieflip::paint_um metal1 $m1 $y1 $m2 $y2
        if {$via ne ""} {
            lieflip::paint_um m2c [expr {$m1 + $via_inset}] [expr {$via + $via_inset}] \
                [expr {$m2 - $via_inset}] [expr {$via + $strap_width - $via_inset}]
            if {[dict exists $strap_span $net]} {
                lassign [dict get $strap_span $net] left right
                dict set strap_span $net [list [expr {min($left, $m1)}] [expr {max($right, $m2)}] $via]
            } else {
                dict set strap_span $net [list $m1 $m2 $via]
            }
        }
    }

    # draw the metal2 straps
    dict for {net span} $strap_span {
        lassign $span left right y
        set strap [list $left $y $right [expr {$y + $strap_width}]]
        lieflip::paint_um metal2 {*}$strap
        dict set ports $net [list metal2 {*}$strap]
    }

    # draw the well of a PMOS
    if {[dict get $layers well] ne ""} {
        set enclosure [lieflip::rules::get mv_nwell_over_pdiff]
        lieflip::paint_um nwell [expr {$diff_left - $enclosure}] [expr {$diff_bottom - $enclosure}] \
            [expr {$diff_right + $enclosure}] [expr {$diff_top + $enclosure}]
    }
    return $ports
}

# label the ports of a row cell and record its proc
proc lieflip::finish_row {proc_name ports} {
    dict for {net place} $ports {
        lieflip::label_um $net {*}$place
        dict set ports $net [list [lindex $place 0] {*}[lmap value [lrange $place 1 end] {lieflip::round_um $value}]]
    }
    property lieflip_proc $proc_name
    select top cell
    return $ports
}

# junction areas and perimeters per finger of each device of a planned row
#
# Magic splits every source and drain column equally between the fingers beside it,
# dummies included, and counts the gate edges in the perimeter. The dummies are left
# out of the result, which is keyed by the drain net of each device.
proc lieflip::row_junction_sizes {plan} {
    dict with plan {}
    set geometry [lieflip::row_geometry $length [llength $columns]]
    dict with geometry {}
    set last [expr {[llength $columns] - 1}]

    # share out each column between the fingers beside it
    set shares {}
    for {set k 0} {$k <= $last} {incr k} {
        set left [expr {$k == 0 ? $diff_left : [lindex $x $k-1] + $source_drain / 2.0 + $length}]
        set right [expr {$k == $last ? $diff_right : [lindex $x $k] + $source_drain / 2.0}]
        set span [expr {$right - $left}]
        set beside [expr {($k > 0) + ($k < $last)}]
        lappend shares [list [expr {$span * $finger / $beside}] [expr {2 * ($span + $finger) / $beside}]]
    }

    # add up the fingers of each device
    set totals [dict create]
    for {set k 0} {$k < [llength $gates]} {incr k} {
        if {[lindex $gates $k] eq ""} {
            continue
        }
        set pair [lrange $columns $k $k+1]
        set drains [lsearch -all -inline -exact -not $pair $middle]
        if {[llength $drains] != 1} {
            error "lieflip::row_junction_sizes: finger $k lies between columns [join $pair { and }], not one drain and one $middle"
        }
        set drain [lindex $drains 0]
        if {![dict exists $totals $drain]} {
            dict set totals $drain [dict create fingers 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        }
        dict set totals $drain fingers [expr {[dict get $totals $drain fingers] + 1}]
        foreach column [list $k [expr {$k + 1}]] {
            set side [expr {[lindex $columns $column] eq $middle ? "s" : "d"}]
            lassign [lindex $shares $column] area perimeter
            dict set totals $drain a$side [expr {[dict get $totals $drain a$side] + $area}]
            dict set totals $drain p$side [expr {[dict get $totals $drain p$side] + $perimeter}]
        }
    }

    # share them out per finger as switch_junction_sizes does
    set sizes [dict create]
    foreach drain [lsort [dict keys $totals]] {
        set count [dict get $totals $drain fingers]
        set device [dict create fingers $count finger $finger]
        foreach key {ad as pd ps} {
            dict set device $key [expr {round([dict get $totals $drain $key] / $count * 1e4) / 1e4}]
        }
        dict set sizes $drain $device
    }
    return $sizes
}

# junctions per finger of each device that matched_pair or mirror draws, drawing nothing
proc lieflip::row_junctions {row args} {
    set caller lieflip::row_junctions
    switch -exact -- $row {
        matched_pair {
            set plan [lieflip::pair_plan $caller $args]
        }
        mirror {
            set plan [lieflip::mirror_plan $caller $args]
        }
        default {
            error "$caller: row proc \"$row\" is not one of matched_pair, mirror"
        }
    }
    return [lieflip::row_junction_sizes $plan]
}
