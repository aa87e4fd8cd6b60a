# Multi-finger thick-oxide power switch

namespace eval lieflip {
    variable device_layers [dict create \
        nfet_g5v0d10v5 {diff mvndiff diffc mvndc tap mvpsd tapc mvpsc well ""} \
        pfet_g5v0d10v5 {diff mvpdiff diffc mvpdc tap mvnsd tapc mvnsc well nwell}]
    variable switch_options {type "" width "" finger "" length "" current "" straps metal2 \
        name "" kit sky130A}
}

# device type from a short or a full kit name
proc lieflip::device_type {caller type} {
    variable device_layers
    regsub {^sky130_fd_pr__} $type {} short
    if {![dict exists $device_layers $short]} {
        error "$caller: device type $type is not one of [join [dict keys $device_layers] {, }]"
    }
    return $short
}

# distance from the diffusion to the body tie under the gate strap
#
# The tie is kept 0.16 um from the strap and the strap contact 0.24 um from the
# diffusion, so both clear the p+ implant around a p-tap or a p-diffusion (licon.9).
proc lieflip::gate_side_gap {} {
    return [expr {0.16 + 0.08 + [lieflip::rules::get licon_size] + 0.24}]
}

# widest finger whose middle stays within the latch-up distance of a body tie
#
# The reach keeps 0.5 um in hand below the rule.
proc lieflip::finger_max {} {
    set reach [expr {[lieflip::rules::get latchup_tap_distance] - [lieflip::gate_side_gap] - 0.5}]
    return [lieflip::to_grid [expr {2.0 * $reach}]]
}

proc lieflip::power_switch {args} {
    set caller lieflip::power_switch
    set options [lieflip::parse_options $caller $lieflip::switch_options $args \
        {type width finger length current}]
    return [lieflip::switch_cell $caller $options 0]
}

# junctions per finger of a power switch, drawing nothing
proc lieflip::switch_junctions {args} {
    set caller lieflip::switch_junctions
    set options [lieflip::parse_options $caller $lieflip::switch_options $args \
        {type width finger length current}]
    return [lieflip::switch_junction_sizes [lieflip::switch_plan $caller $options 0]]
}

proc lieflip::diode_mos {args} {
    set caller lieflip::diode_mos
    set options [lieflip::parse_options $caller \
        {type "" width "" fingers "" length "" current "" straps metal2 name "" kit sky130A} \
        $args {type width fingers length current}]
    set fingers [dict get $options fingers]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "$caller: fingers must be a whole number of 1 or more, not \"$fingers\""
    }
    set width [dict get $options width]
    lieflip::require_length $caller "total width" $width
    set finger [expr {double($width) / $fingers}]
    if {![lieflip::on_grid $finger]} {
        error "$caller: total width $width um gives [format %g $finger] um fingers, which are off the $lieflip::rules::grid um grid"
    }
    dict set options finger [format %g [lieflip::to_grid $finger]]
    dict unset options fingers
    return [lieflip::switch_cell $caller $options 1]
}

# check the parameters of a switch or diode and work out its geometry
proc lieflip::switch_plan {caller options diode} {
    dict with options {}

    # check the parameters
    lieflip::require_kit $kit $caller
    set type [lieflip::device_type $caller $type]
    lieflip::require_length $caller "total width" $width
    lieflip::require_length $caller "finger width" $finger
    lieflip::require_length $caller "gate length" $length
    lieflip::require_rule $caller "gate length" $length gate_length_min
    lieflip::require_rule $caller "finger width" $finger channel_width_min
    set finger_limit [lieflip::finger_max]
    if {$finger > $finger_limit + 1e-9} {
        error "$caller: finger width $finger um is above $finger_limit um, so the middle of a finger would lie more than [lieflip::rules::get latchup_tap_distance] um from its body tie ([lieflip::rules::name latchup_tap_distance])"
    }
    set ratio [expr {double($width) / $finger}]
    set fingers [expr {int(round($ratio))}]
    if {$fingers < 1 || abs($ratio - $fingers) > 1e-6} {
        error "$caller: total width $width um is not a whole number of $finger um fingers"
    }
    if {![lieflip::is_number $current] || $current <= 0} {
        error "$caller: rated current must be a positive number in mA, not \"$current\""
    }
    if {$straps ni {metal2 {metal2 metal3}}} {
        error "$caller: straps must be metal2 or {metal2 metal3}, not \"$straps\""
    }
    if {$name eq "" && $diode} {
        set name [string map {. p} "lieflip_dmos_[string index $type 0]_w${width}_n${fingers}_l${length}_i${current}"]
    } elseif {$name eq ""} {
        set name [string map {. p} "lieflip_psw_[string index $type 0]_w${width}_f${finger}_l${length}_i${current}"]
        if {"metal3" in $straps} {
            append name _m3
        }
    }

    # size the finger columns for the rated current
    set column_current [expr {$fingers > 1 ? 2.0 * $current / $fingers : $current}]
    set column_width [expr {max(0.32, 2 * [lieflip::up_to_grid [expr {$column_current / [lieflip::rules::density metal1] / 2.0}]])}]

    # place the columns
    set contact [lieflip::rules::get licon_size]
    set half_contact [expr {$contact / 2.0}]
    set column_space [lieflip::rules::get m1_space]
    if {$column_width > [lieflip::rules::get wide_metal_width]} {
        set column_space [lieflip::rules::get m1_space_wide]
    }
    set source_drain [expr {max($contact + 2 * [lieflip::rules::get licon_to_gate], \
        2 * [lieflip::up_to_grid [expr {($column_width + $column_space - $length) / 2.0}]])}]
    set pitch [expr {$length + $source_drain}]
    set first [lieflip::up_to_grid [expr {max(0.32 + $column_space + $column_width / 2.0, 0.58)}]]
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [expr {$first + $k * $pitch}]
    }
    set gates [lmap column [lrange $columns 0 end-1] {expr {$column + $source_drain / 2.0}}]
    set last [lindex $columns end]
    set diff_left [expr {$first - $half_contact - 0.06}]
    set diff_right [expr {$last + $half_contact + 0.06}]
    set gate_right [expr {$last - $source_drain / 2.0}]
    set bar_right $gate_right
    if {$diode} {
        set bar_right [expr {max($bar_right, [lindex $columns 1] + $half_contact + 0.08)}]
    }
    set tie_right [expr {$last + $column_width / 2.0 + $column_space + 0.32}]

    # size the via1 array that joins each column to its strap
    set inset 0.03
    set via1_across [lieflip::rules::cuts via1 [expr {$column_width - 2 * $inset}]]
    set via1_needed [expr {int(ceil($column_current / [lieflip::rules::via_current via1] - 1e-9))}]
    set via1_rows [expr {int(ceil(double($via1_needed) / $via1_across))}]
    set via1_band_min [lieflip::up_to_grid [expr {max([lieflip::rules::get via1_size] + \
        2 * [lieflip::rules::get m1_over_via1_end], \
        [lieflip::rules::cut_length via1 $via1_rows] + 2 * $inset)}]]

    # size the straps, and the via2 band of a stacked strap
    set via2_inset [lieflip::rules::get m3_over_via2]
    set strap_density 0.0
    foreach layer $straps {
        set strap_density [expr {$strap_density + [lieflip::rules::density $layer]}]
    }
    set strap_width [lieflip::up_to_grid [expr {$current / $strap_density}]]
    if {[llength $straps] == 1} {
        set strap_width [expr {max($via1_band_min, $strap_width)}]
        set via1_band $strap_width
    } else {
        # split a stacked strap into a via1 band and a via2 band, because Magic
        # cannot stack via2 on via1
        set strap_length [expr {$last - $first + $column_width - 2 * $via2_inset}]
        set via2_along [lieflip::rules::cuts via2 $strap_length]
        set via2_needed [expr {int(ceil($current / [lieflip::rules::via_current via2] - 1e-9))}]
        set via2_rows [expr {int(ceil(double($via2_needed) / $via2_along))}]
        set via2_band_min [lieflip::up_to_grid [expr {max([lieflip::rules::get via2_size] + \
            2 * ([lieflip::rules::get m2_over_via2] + [lieflip::rules::get m3_over_via2]), \
            [lieflip::rules::cut_length via2 $via2_rows] + 2 * $via2_inset)}]]
        set strap_width [expr {max($via1_band_min + $via2_band_min, $strap_width)}]
        set via1_band [lieflip::to_grid [expr {max($via1_band_min, $strap_width / 2.0)}]]
        set via1_band [expr {min($via1_band, $strap_width - $via2_band_min)}]
    }

    # stack the rows from the bottom body tie up
    set tie_height [expr {$contact + 2 * [lieflip::rules::get tap_over_licon_end]}]
    set bottom_tie 0.0
    set bar [expr {$bottom_tie + $tie_height + 0.16}]
    set diff_bottom [expr {$bottom_tie + $tie_height + [lieflip::gate_side_gap]}]
    set diff_top [expr {$diff_bottom + $finger}]
    set top_tie [expr {$diff_top + [lieflip::rules::get mv_ndiff_to_ptap]}]

    # collect the plan
    set plan [dict create]
    foreach key {name type finger length current straps fingers column_width contact \
            half_contact first last columns gates diff_left diff_right bar_right tie_right \
            inset via1_band via2_inset strap_width tie_height bottom_tie bar diff_bottom \
            diff_top top_tie} {
        dict set plan $key [set $key]
    }
    return $plan
}

# junction areas and perimeters of the source and drain columns of a row of gates
#
# Magic gives each device an equal share of every source and drain column that it
# touches, gate edges included in the perimeter, so the totals are the sums over
# the even (source) and odd (drain) columns. gates holds the left edge of each gate.
proc lieflip::column_junctions {gates length finger diff_left diff_right} {
    set fingers [llength $gates]
    set totals [dict create as 0.0 ps 0.0 ad 0.0 pd 0.0]
    for {set k 0} {$k <= $fingers} {incr k} {
        set left [expr {$k == 0 ? $diff_left : [lindex $gates $k-1] + $length}]
        set right [expr {$k == $fingers ? $diff_right : [lindex $gates $k]}]
        set span [expr {$right - $left}]
        set side [expr {$k % 2 ? "d" : "s"}]
        dict set totals a$side [expr {[dict get $totals a$side] + $span * $finger}]
        dict set totals p$side [expr {[dict get $totals p$side] + 2 * ($span + $finger)}]
    }
    return $totals
}

# junction areas and perimeters per finger of a planned switch
proc lieflip::switch_junction_sizes {plan} {
    dict with plan {}
    set totals [lieflip::column_junctions $gates $length $finger $diff_left $diff_right]

    # share them out per finger
    set sizes [dict create fingers $fingers]
    foreach key {ad as pd ps} {
        dict set sizes $key [expr {round([dict get $totals $key] / $fingers * 1e4) / 1e4}]
    }
    return $sizes
}

# draw a power switch, or with diode set a diode-connected device
proc lieflip::switch_cell {caller options diode} {
    set plan [lieflip::switch_plan $caller $options $diode]
    dict with plan {}

    set layers [dict get $lieflip::device_layers $type]
    lieflip::new_cell $name

    # draw the diffusion and the gate fingers
    lieflip::paint_um [dict get $layers diff] $diff_left $diff_bottom $diff_right $diff_top
    foreach gate_left $gates {
        lieflip::paint_um poly $gate_left $bar [expr {$gate_left + $length}] \
            [expr {$diff_top + [lieflip::rules::get poly_endcap]}]
    }

    # draw the gate strap and its pad
    lassign [lieflip::gate_bar $bar $bar_right] pc_bottom pc_top gate_pad

    # draw the source and drain columns
    set contact_bottom [expr {$diff_bottom + 0.06}]
    set contact_top [expr {$diff_top - 0.06}]
    set strap_left [expr {$first - $column_width / 2.0}]
    set strap_right [expr {$last + $column_width / 2.0}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set column [lindex $columns $k]
        set x1 [expr {$column - $half_contact}]
        set x2 [expr {$column + $half_contact}]
        lieflip::paint_um [dict get $layers diffc] $x1 $contact_bottom $x2 $contact_top
        lieflip::paint_um locali $x1 [expr {$diff_bottom - 0.02}] $x2 [expr {$diff_top + 0.02}]
        lieflip::paint_um mcon $x1 $contact_bottom $x2 $contact_top
        set m1_left [expr {$column - $column_width / 2.0}]
        set m1_right [expr {$column + $column_width / 2.0}]
        if {$k % 2 == 0} {
            lieflip::paint_um metal1 $m1_left [expr {$diff_bottom - $via1_band}] $m1_right $diff_top
            lieflip::paint_um m2c [expr {$m1_left + $inset}] [expr {$diff_bottom - $via1_band + $inset}] \
                [expr {$m1_right - $inset}] [expr {$diff_bottom - $inset}]
        } elseif {$diode && $k == 1} {
            # join the first drain column to the gate strap
            lieflip::paint_um metal1 $m1_left $bar $m1_right [expr {$diff_top + $via1_band}]
            lieflip::paint_um mcon $x1 $pc_bottom $x2 $pc_top
        } else {
            lieflip::paint_um metal1 $m1_left $diff_bottom $m1_right [expr {$diff_top + $via1_band}]
        }
        if {$k % 2 == 1} {
            lieflip::paint_um m2c [expr {$m1_left + $inset}] [expr {$diff_top + $inset}] \
                [expr {$m1_right - $inset}] [expr {$diff_top + $via1_band - $inset}]
        }
    }

    # draw the straps
    set source_strap [list $strap_left [expr {$diff_bottom - $strap_width}] $strap_right $diff_bottom]
    set drain_strap [list $strap_left $diff_top $strap_right [expr {$diff_top + $strap_width}]]
    foreach strap [list $source_strap $drain_strap] side {-1 1} {
        foreach layer $straps {
            lieflip::paint_um $layer {*}$strap
        }
        if {"metal3" in $straps} {
            lassign $strap x1 y1 x2 y2
            if {$side < 0} {
                set y2 [expr {$y2 - $via1_band}]
            } else {
                set y1 [expr {$y1 + $via1_band}]
            }
            lieflip::paint_um m3c [expr {$x1 + $via2_inset}] [expr {$y1 + $via2_inset}] \
                [expr {$x2 - $via2_inset}] [expr {$y2 - $via2_inset}]
        }
    }

    # draw the body ties and join them on the right
    set bar_left [expr {$tie_right - 0.32}]
    foreach tie [list $bottom_tie $top_tie] {
        lieflip::paint_um [dict get $layers tap] 0 $tie $tie_right [expr {$tie + $tie_height}]
        set y1 [expr {$tie + [lieflip::rules::get tap_over_licon_end]}]
        set y2 [expr {$y1 + $contact}]
        lieflip::paint_um [dict get $layers tapc] 0.12 $y1 [expr {$tie_right - 0.12}] $y2
        lieflip::paint_um locali 0.04 $y1 [expr {$tie_right - 0.04}] $y2
        lieflip::paint_um mcon [expr {$bar_left + 0.075}] $y1 [expr {$bar_left + 0.245}] $y2
    }
    set body_bar [list $bar_left [expr {$bottom_tie + 0.06}] $tie_right \
        [expr {$top_tie + $tie_height - 0.06}]]
    lieflip::paint_um metal1 {*}$body_bar

    # draw the well of a PMOS
    if {[dict get $layers well] ne ""} {
        set enclosure [lieflip::rules::get mv_nwell_over_ntap]
        lieflip::paint_um nwell [expr {-$enclosure}] [expr {$bottom_tie - $enclosure}] \
            [expr {$tie_right + $enclosure}] [expr {$top_tie + $tie_height + $enclosure}]
    }

    # label the ports
    set top_layer [lindex $straps end]
    set ports [dict create \
        S [list $top_layer {*}$source_strap] \
        D [list $top_layer {*}$drain_strap] \
        G [list metal1 {*}$gate_pad] \
        B [list metal1 {*}$body_bar]]
    if {$diode} {
        dict unset ports G
    }
    dict for {port place} $ports {
        lieflip::label_um $port {*}$place
        dict set ports $port [list [lindex $place 0] {*}[lmap value [lrange $place 1 end] {lieflip::round_um $value}]]
    }

    # record the rating for the strap check
    property lieflip_proc [string range $caller 9 end]
    property lieflip_rated_current_ma $current
    property lieflip_fingers $fingers
    property lieflip_straps $straps

    # record the junctions for the schematic
    set sizes [lieflip::switch_junction_sizes $plan]
    foreach key {ad as pd ps} {
        property lieflip_$key [dict get $sizes $key]
    }
    select top cell
    return [list $name $ports]
}
