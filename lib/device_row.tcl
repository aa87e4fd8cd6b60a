# Row of separate thick-oxide devices with their terminals brought up as stubs

namespace eval lieflip {
    variable stub_width [dict create metal1 0.32 metal3 0.33]
    variable device_gate_offset 0.65
    variable device_space 0.75
    variable stub_jog 0.5
}

# read one device of a row and check it against the rules
#
# A device is a list of key value pairs: name, w (per finger), l, nf, d, g, s and,
# for a drain drawn long on purpose, drain_length.
proc lieflip::row_device {caller device} {
    if {[llength $device] % 2} {
        error "$caller: device \"$device\" is not a list of key value pairs"
    }
    set known {name w l nf d g s drain_length}
    set spec [dict create nf 1 drain_length 0]
    foreach {key value} $device {
        if {$key ni $known} {
            error "$caller: device key \"$key\" is not one of [join $known {, }]"
        }
        dict set spec $key $value
    }
    foreach key {name w l d g s} {
        if {![dict exists $spec $key] || [dict get $spec $key] eq ""} {
            error "$caller: device \"$device\" has no $key"
        }
    }
    set name [dict get $spec name]
    lieflip::require_length $caller "width of $name" [dict get $spec w]
    lieflip::require_rule $caller "width of $name" [dict get $spec w] channel_width_min
    lieflip::require_length $caller "gate length of $name" [dict get $spec l]
    lieflip::require_rule $caller "gate length of $name" [dict get $spec l] gate_length_min
    set limit [lieflip::row_finger_max]
    if {[dict get $spec w] > $limit + 1e-9} {
        error "$caller: width of $name [dict get $spec w] um is above $limit um, so the middle of the finger would lie more than [lieflip::rules::get latchup_tap_distance] um from the ring ([lieflip::rules::name latchup_tap_distance])"
    }
    set fingers [dict get $spec nf]
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "$caller: finger count of $name must be a whole number of 1 or more, not \"$fingers\""
    }
    set extra [dict get $spec drain_length]
    if {$extra != 0} {
        lieflip::require_length $caller "drain length of $name" $extra
        if {$fingers != 1} {
            error "$caller: only a single-finger device can have a long drain, not $name with $fingers fingers"
        }
    }
    return $spec
}

# plan the columns, gates and gate stub of each device of a row
proc lieflip::row_devices_plan {caller devices} {
    variable device_gate_offset
    variable device_space
    set half_contact [expr {[lieflip::rules::get licon_size] / 2.0}]
    set end [lieflip::rules::get diff_over_licon_end]

    set plans {}
    set next 0.16
    set names {}
    foreach device $devices {
        set spec [lieflip::row_device $caller $device]
        dict with spec {}
        if {$name in $names} {
            error "$caller: device $name is listed twice"
        }
        lappend names $name
        set geometry [lieflip::row_geometry $l [expr {$nf + 1}]]
        set source_drain [dict get $geometry source_drain]
        set pitch [expr {$l + $source_drain}]

        # place the first column where the previous device allows
        set first [lieflip::up_to_grid $next]
        set columns {}
        for {set k 0} {$k <= $nf} {incr k} {
            lappend columns [expr {$first + $k * $pitch}]
        }
        if {$drain_length != 0} {
            set gate_right [expr {$first + $source_drain / 2.0 + $l}]
            lset columns end [expr {$gate_right + $drain_length - $half_contact - $end}]
        }
        set gates [lmap column [lrange $columns 0 end-1] {expr {$column + $source_drain / 2.0}}]
        set nets [list $s]
        for {set k 1} {$k <= $nf} {incr k} {
            lappend nets [expr {$k % 2 ? $d : $s}]
        }
        set gate_x [lieflip::up_to_grid [expr {[lindex $columns end] + $device_gate_offset}]]
        dict set spec columns $columns
        dict set spec gates $gates
        dict set spec nets $nets
        dict set spec gate_x $gate_x
        dict set spec diff_left [expr {$first - $half_contact - $end}]
        dict set spec diff_right [expr {[lindex $columns end] + $half_contact + $end}]
        lappend plans $spec
        set next [expr {$gate_x + $device_space}]
    }
    return $plans
}

# draw the stub of one terminal from its start up to the row's top
#
# A metal3 stub leaves metal1 through via1 at the jog and via2 0.5 um above it.
proc lieflip::row_stub {layer x bottom jog top} {
    variable stub_jog
    set half [expr {0.32 / 2.0}]
    if {$layer eq "metal1"} {
        lieflip::paint_um metal1 [expr {$x - $half}] $bottom [expr {$x + $half}] $top
        return
    }
    lieflip::paint_um metal1 [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$jog + 0.13}]
    lieflip::paint_um m2c [expr {$x - 0.13}] [expr {$jog - 0.13}] [expr {$x + 0.13}] [expr {$jog + 0.13}]
    set upper [expr {$jog + $stub_jog}]
    lieflip::paint_um metal2 [expr {$x - 0.16}] [expr {$jog - 0.13}] [expr {$x + 0.16}] [expr {$upper + 0.185}]
    lieflip::paint_um m3c [expr {$x - 0.14}] [expr {$upper - 0.14}] [expr {$x + 0.14}] [expr {$upper + 0.14}]
    lieflip::paint_um metal3 [expr {$x - 0.165}] [expr {$upper - 0.165}] [expr {$x + 0.165}] $top
}

# height of a row above its highest gate bar, for the stub jog and its metal3
proc lieflip::row_stub_reach {layer} {
    variable stub_jog
    if {$layer eq "metal1"} {
        return 0.3
    }
    return [expr {0.3 + $stub_jog + 0.6}]
}

proc lieflip::device_row {args} {
    set caller lieflip::device_row
    set options [lieflip::parse_options $caller \
        {type "" devices "" stubs metal1 name "" kit sky130A} $args {type devices name}]
    dict with options {}
    set cell $name
    lieflip::require_kit $kit $caller
    set type [lieflip::device_type $caller $type]
    if {$stubs ni {metal1 metal3}} {
        error "$caller: stubs must be metal1 or metal3, not \"$stubs\""
    }
    if {[llength $devices] == 0} {
        error "$caller: the row has no device"
    }
    set plans [lieflip::row_devices_plan $caller $devices]
    set layers [dict get $lieflip::device_layers $type]
    set contact [lieflip::rules::get licon_size]
    set half_contact [expr {$contact / 2.0}]
    set bar_height $lieflip::gate_bar_height
    set endcap [lieflip::rules::get poly_endcap]

    # stack every device from a common diffusion bottom
    set diff_bottom $endcap
    set tallest 0.0
    foreach plan $plans {
        set tallest [expr {max($tallest, [dict get $plan w])}]
    }
    set jog [expr {$diff_bottom + $tallest + 0.16 + $bar_height + 0.3}]
    set top [lieflip::up_to_grid [expr {$jog - 0.3 + [lieflip::row_stub_reach $stubs]}]]

    lieflip::new_cell $cell
    set stub_list {}
    foreach plan $plans {
        dict with plan {}
        set diff_top [expr {$diff_bottom + $w}]
        set bar [expr {$diff_top + 0.16}]

        # draw the diffusion and the fingers
        lieflip::paint_um [dict get $layers diff] $diff_left $diff_bottom $diff_right $diff_top
        foreach gate_left $gates {
            lieflip::paint_um poly $gate_left [expr {$diff_bottom - $endcap}] \
                [expr {$gate_left + $l}] [expr {$bar + $bar_height}]
        }

        # draw the gate bar and its contact under the gate stub
        set pc_bottom [expr {$bar + [lieflip::rules::get poly_over_licon_end]}]
        set pc_top [expr {$pc_bottom + $contact}]
        set bar_right [expr {$gate_x + $half_contact + [lieflip::rules::get poly_over_licon_end]}]
        lieflip::paint_um poly [lindex $gates 0] $bar $bar_right [expr {$bar + $bar_height}]
        lieflip::paint_um pc [expr {$gate_x - $half_contact}] $pc_bottom \
            [expr {$gate_x + $half_contact}] $pc_top
        lieflip::paint_um locali [expr {$gate_x - $half_contact - 0.08}] [expr {$pc_bottom - 0.01}] \
            [expr {$gate_x + $half_contact + 0.08}] [expr {$pc_top + 0.01}]
        lieflip::paint_um mcon [expr {$gate_x - $half_contact}] $pc_bottom \
            [expr {$gate_x + $half_contact}] $pc_top
        lieflip::row_stub $stubs $gate_x [expr {$bar + 0.005}] $jog $top
        lappend stub_list [list $g $stubs $gate_x $top]

        # draw the source and drain columns
        foreach column $columns net $nets {
            set x1 [expr {$column - $half_contact}]
            set x2 [expr {$column + $half_contact}]
            lieflip::paint_um [dict get $layers diffc] $x1 [expr {$diff_bottom + 0.06}] \
                $x2 [expr {$diff_top - 0.06}]
            lieflip::paint_um locali $x1 [expr {$diff_bottom - 0.02}] $x2 [expr {$diff_top + 0.02}]
            lieflip::paint_um mcon $x1 [expr {$diff_bottom + 0.06}] $x2 [expr {$diff_top - 0.06}]
            lieflip::row_stub $stubs $column $diff_bottom $jog $top
            lappend stub_list [list $net $stubs $column $top]
        }
    }

    property lieflip_proc device_row
    property lieflip_devices [llength $plans]
    select top cell
    return [list $cell $stub_list]
}

# junction areas and perimeters of each device that device_row draws, drawing nothing
#
# Magic gives each finger an equal share of every column beside it, gate edges
# counted in the perimeter, and a long drain keeps its whole length.
proc lieflip::device_row_junctions {devices} {
    set caller lieflip::device_row_junctions
    set sizes [dict create]
    foreach plan [lieflip::row_devices_plan $caller $devices] {
        dict with plan {}
        set totals [lieflip::column_junctions $gates $l $w $diff_left $diff_right]
        set device [dict create]
        foreach key {ad as pd ps} {
            dict set device $key [expr {round([dict get $totals $key] / $nf * 1e4) / 1e4}]
        }
        dict set sizes $name $device
    }
    return $sizes
}
