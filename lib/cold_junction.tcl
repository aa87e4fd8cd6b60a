# Cold-start junction in an isolated p-well

# rings and deep n-well that isolate a device box in its own p-well
#
# Returns the p-tap ring's clearance, width and outer box, the n-tap band's
# clearance, width and outer box, and the deep n-well rectangle, all in um.
#
# The n-well band is 1.43 um wide, so that it overlaps the deep n-well edge by
# 0.4 um outside and 1.03 um inside (nwell.5a, nwell.7).
proc lieflip::isolation_boxes {box} {
    lassign $box dx1 dy1 dx2 dy2
    set ring_width 0.41
    set clearance [lieflip::group_clearance p]
    set inner_box [list [expr {$dx1 - $clearance - $ring_width}] [expr {$dy1 - $clearance - $ring_width}] \
        [expr {$dx2 + $clearance + $ring_width}] [expr {$dy2 + $clearance + $ring_width}]]
    set band 0.77
    set outer_clearance 0.8
    lassign $inner_box ix1 iy1 ix2 iy2
    set ox1 [expr {$ix1 - $outer_clearance - $band}]
    set oy1 [expr {$iy1 - $outer_clearance - $band}]
    set ox2 [expr {$ix2 + $outer_clearance + $band}]
    set oy2 [expr {$iy2 + $outer_clearance + $band}]
    set inset 0.07
    set dnwell [list [expr {$ox1 + $inset}] [expr {$oy1 + $inset}] \
        [expr {$ox2 - $inset}] [expr {$oy2 - $inset}]]
    return [dict create clearance $clearance ring_width $ring_width inner $inner_box \
        outer_clearance $outer_clearance band $band outer [list $ox1 $oy1 $ox2 $oy2] dnwell $dnwell]
}

# Draws the junction as the long drain of a device held off, with its gate and
# source on the p-well. The deep n-well is tied to the p-well, so the junction's
# parasitic NPN has its collector on its base and cannot inject into the substrate.
proc lieflip::cold_junction {args} {
    set caller lieflip::cold_junction
    set options [lieflip::parse_options $caller \
        {width "" length "" drain "" drain_net D well_net B stubs metal1 name "" kit sky130A} $args \
        {width length drain name}]
    dict with options {}
    lieflip::require_kit $kit $caller
    if {$stubs ni {metal1 metal3}} {
        error "$caller: stubs must be metal1 or metal3, not \"$stubs\""
    }
    set device [list name XDC w $width l $length d D g B s B drain_length $drain]
    lassign [lieflip::device_row -type nfet_g5v0d10v5 -devices [list $device] \
        -name ${name}_device] device_cell device_stubs
    lassign [lieflip::cell_bbox $device_cell] dx1 dy1 dx2 dy2

    # ring the device in p-tap, and that ring in n-tap over the deep n-well edge
    set isolation [lieflip::isolation_boxes [list $dx1 $dy1 $dx2 $dy2]]
    foreach key {clearance ring_width inner outer_clearance band outer dnwell} {
        set $key [dict get $isolation $key]
    }
    lassign [lieflip::ptap_ring -box [list $dx1 $dy1 $dx2 $dy2] -clearance $clearance \
        -net $well_net -name ${name}_pwell] \
        inner_ring inner_ports
    lassign [lieflip::nwell_ring -box $inner -clearance $outer_clearance -width $band -fill 0 \
        -net $well_net -name ${name}_dnwell] outer_ring outer_ports
    lassign $inner ix1 iy1 ix2 iy2
    lassign $outer ox1 oy1 ox2 oy2

    lieflip::new_cell $name
    lieflip::place $device_cell device 0 0
    lieflip::place $inner_ring pwell 0 0
    lieflip::place $outer_ring dnwell 0 0
    lieflip::paint_um dnwell {*}$dnwell

    # tie the gate and the source to the inner ring's top side
    set inner_top [expr {$iy2 - $ring_width / 2.0}]
    set well [lieflip::rules::get mv_nwell_over_ntap]
    set top [expr {$oy2 + $well + 0.8}]
    if {$stubs eq "metal3"} {
        set top [expr {$top + 0.7}]
    }
    set result_stubs {}
    set drain_x ""
    foreach stub $device_stubs {
        lassign $stub net layer x y
        if {$net eq "B"} {
            lieflip::paint_um metal1 [expr {$x - 0.16}] [expr {$y - 0.1}] [expr {$x + 0.16}] $inner_top
        } else {
            set drain_x $x
            set drain_top $y
        }
    }

    # bring the drain out on metal2 across both rings
    set riser_top [expr {$oy2 + $well + 0.2}]
    lieflip::paint_um m2c [expr {$drain_x - 0.13}] [expr {$drain_top - 0.26}] \
        [expr {$drain_x + 0.13}] $drain_top
    lieflip::paint_um metal2 [expr {$drain_x - 0.16}] [expr {$drain_top - 0.26}] \
        [expr {$drain_x + 0.16}] [expr {$riser_top + 0.185}]
    if {$stubs eq "metal1"} {
        lieflip::paint_um m2c [expr {$drain_x - 0.13}] [expr {$riser_top - 0.12}] \
            [expr {$drain_x + 0.13}] [expr {$riser_top + 0.14}]
        lieflip::paint_um metal1 [expr {$drain_x - 0.16}] [expr {$riser_top - 0.2}] \
            [expr {$drain_x + 0.16}] $top
    } else {
        lieflip::paint_um m3c [expr {$drain_x - 0.14}] [expr {$riser_top - 0.14}] \
            [expr {$drain_x + 0.14}] [expr {$riser_top + 0.14}]
        lieflip::paint_um metal3 [expr {$drain_x - 0.165}] [expr {$riser_top - 0.165}] \
            [expr {$drain_x + 0.165}] $top
    }
    lappend result_stubs [list $drain_net $stubs $drain_x $top]

    # join the two rings on the left, and take the well's stub from the outer one
    set inner_left [lindex [dict get $inner_ports $well_net] 1]
    set outer_left [lindex [dict get $outer_ports $well_net] 1]
    set middle [expr {($iy1 + $iy2) / 2.0}]
    lieflip::paint_um metal1 $outer_left [expr {$middle - 0.3}] $inner_left [expr {$middle + 0.3}]
    set side_top [expr {$oy2 - $band / 2.0}]
    lappend result_stubs [lieflip::ring_stub $well_net $stubs $outer_left $side_top $top]

    # widen the drain column over the drain for the junction's full current
    #
    # The column then takes four via1 cuts from a bus that crosses it.
    set drain_column [list metal1 [expr {$drain_x - 0.76}] [expr {$dy1 + 0.13}] \
        [expr {$drain_x + 0.16}] [expr {$drain_top - 0.6}]]
    lieflip::paint_um {*}$drain_column

    # record the ports for the buses of the cell above
    set outer_right [expr {$ox2 - $band / 2.0}]
    set well_side [list metal1 [expr {$outer_right - 0.165}] [expr {$oy1 + $band}] \
        [expr {$outer_right + 0.165}] [expr {$oy2 - $band}]]
    property lieflip_proc cold_junction
    select top cell
    return [list $name $result_stubs [dict create $drain_net $drain_column $well_net $well_side]]
}
