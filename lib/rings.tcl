# Guard rings of p-tap and of n-tap in n-well

proc lieflip::ptap_ring {args} {
    return [lieflip::guard_ring lieflip::ptap_ring p $args]
}

proc lieflip::nwell_ring {args} {
    return [lieflip::guard_ring lieflip::nwell_ring n $args]
}

# rule that sets the smallest clearance from the box to the ring's tap
#
# A p-tap ring keeps the n-well spacing of a p-tap, which also covers n-diffusion and
# other taps. An n-tap ring needs room for its own n-well around the tap.
proc lieflip::ring_clearance_key {kind} {
    return [expr {$kind eq "p" ? "mv_ptap_to_nwell" : "mv_nwell_over_ntap"}]
}

# smallest clearance from the box to the ring's tap
proc lieflip::ring_clearance_min {kind} {
    return [lieflip::rules::get [lieflip::ring_clearance_key $kind]]
}

proc lieflip::guard_ring {caller kind arguments} {
    set net [expr {$kind eq "p" ? "VSUB" : "VNW"}]
    set options [lieflip::parse_options $caller \
        [list box "" clearance [lieflip::ring_clearance_min $kind] width 0.41 pitch 0.5 \
            fill 1 open "" net $net name "" kit sky130A] \
        $arguments {box}]
    dict with options {}

    # check the parameters
    lieflip::require_kit $kit $caller
    if {[llength $box] != 4} {
        error "$caller: box must be four numbers {x1 y1 x2 y2} in um, not \"$box\""
    }
    foreach value $box {
        if {![lieflip::is_number $value] || ![lieflip::on_grid $value]} {
            error "$caller: box corner \"$value\" is not a number on the $lieflip::rules::grid um grid"
        }
    }
    lassign $box x1 y1 x2 y2
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "$caller: box {$box} is empty, the second corner must lie above and right of the first"
    }
    lieflip::require_length $caller "ring width" $width
    lieflip::require_length $caller "contact pitch" $pitch
    lieflip::require_length $caller "clearance" $clearance
    set contact [lieflip::rules::get licon_size]
    set width_min [expr {$contact + 2 * [lieflip::rules::get tap_over_licon_end]}]
    if {$width < $width_min - 1e-9} {
        error "$caller: ring width $width um is below [format %g $width_min] um, the contact with the tap enclosure of [lieflip::rules::name tap_over_licon_end] on both sides"
    }
    set pitch_min [expr {[lieflip::rules::get mcon_size] + [lieflip::rules::get mcon_space]}]
    if {$pitch < $pitch_min - 1e-9} {
        error "$caller: contact pitch $pitch um is below [format %g $pitch_min] um, the mcon size and spacing of [lieflip::rules::name mcon_size] and [lieflip::rules::name mcon_space]"
    }
    set clearance_min [lieflip::ring_clearance_min $kind]
    if {$clearance < $clearance_min - 1e-9} {
        error "$caller: clearance $clearance um is below the [format %g $clearance_min] um of [lieflip::rules::name [lieflip::ring_clearance_key $kind]]"
    }
    if {$fill ni {0 1}} {
        error "$caller: fill must be 0 or 1, not \"$fill\""
    }
    foreach side $open {
        if {$side ni {bottom top left right}} {
            error "$caller: open side \"$side\" is not one of bottom, top, left, right"
        }
    }
    if {[llength [lsort -unique $open]] == 4} {
        error "$caller: a ring open on every side has no metal1 for its port"
    }
    set enclosure [lieflip::rules::get mv_nwell_over_ntap]
    set hole [expr {min($x2 - $x1, $y2 - $y1) + 2 * ($clearance - $enclosure)}]
    set hole_min [lieflip::rules::get hv_nwell_space]
    if {$kind eq "n" && !$fill && $hole < $hole_min - 1e-9} {
        error "$caller: the open n-well ring would leave a hole of [format %g $hole] um, below the [format %g $hole_min] um well spacing of [lieflip::rules::name hv_nwell_space]; fill it or widen the box"
    }
    if {$name eq ""} {
        set name [string map {. p - m} "lieflip_ring_${kind}_[join [lmap value $box {format %g $value}] _]"]
        foreach side [lsort $open] {
            append name _open_$side
        }
    }

    # outline the tap and its centre line
    set inner [list [expr {$x1 - $clearance}] [expr {$y1 - $clearance}] \
        [expr {$x2 + $clearance}] [expr {$y2 + $clearance}]]
    lassign $inner ix1 iy1 ix2 iy2
    set ox1 [expr {$ix1 - $width}]
    set oy1 [expr {$iy1 - $width}]
    set ox2 [expr {$ix2 + $width}]
    set oy2 [expr {$iy2 + $width}]
    set half [expr {$width / 2.0}]
    set cx1 [expr {$ix1 - $half}]
    set cy1 [expr {$iy1 - $half}]
    set cx2 [expr {$ix2 + $half}]
    set cy2 [expr {$iy2 + $half}]

    lieflip::new_cell $name
    set tap [expr {$kind eq "p" ? "mvpsd" : "mvnsd"}]
    set tap_contact [expr {$kind eq "p" ? "mvpsc" : "mvnsc"}]

    # draw the four sides
    set sides [list \
        [list $ox1 $oy1 $ox2 $iy1] [list $ox1 $iy2 $ox2 $oy2] \
        [list $ox1 $oy1 $ix1 $oy2] [list $ix2 $oy1 $ox2 $oy2]]
    set metal_half [expr {min($half, $contact / 2.0 + [lieflip::rules::get li_over_licon_end])}]
    foreach side $sides {
        lieflip::paint_um $tap {*}$side
    }
    #
    # An open side keeps its tap and local interconnect but has no metal1 and no
    # mcon, so that metal1 can cross it.
    set metal_sides [dict create \
        bottom [list [expr {$cx1 - $metal_half}] [expr {$cy1 - $metal_half}] [expr {$cx2 + $metal_half}] [expr {$cy1 + $metal_half}]] \
        top [list [expr {$cx1 - $metal_half}] [expr {$cy2 - $metal_half}] [expr {$cx2 + $metal_half}] [expr {$cy2 + $metal_half}]] \
        left [list [expr {$cx1 - $metal_half}] [expr {$cy1 - $metal_half}] [expr {$cx1 + $metal_half}] [expr {$cy2 + $metal_half}]] \
        right [list [expr {$cx2 - $metal_half}] [expr {$cy1 - $metal_half}] [expr {$cx2 + $metal_half}] [expr {$cy2 + $metal_half}]]]
    dict for {side rect} $metal_sides {
        lieflip::paint_um locali {*}$rect
        if {$side ni $open} {
            lieflip::paint_um metal1 {*}$rect
        }
    }

    # place the contacts at the pitch, corners on the horizontal sides
    set rise [expr {$cy2 - $cy1 - 2 * $pitch}]
    foreach type [list $tap_contact mcon] {
        set lines [dict create \
            bottom [list $cx1 $cy1 $cx2 $cy1] top [list $cx1 $cy2 $cx2 $cy2]]
        if {$rise >= 0} {
            dict set lines left [list $cx1 [expr {$cy1 + $pitch}] $cx1 [expr {$cy1 + $pitch + $rise}]]
            dict set lines right [list $cx2 [expr {$cy1 + $pitch}] $cx2 [expr {$cy1 + $pitch + $rise}]]
        }
        dict for {side line} $lines {
            if {$type eq "mcon" && $side in $open} {
                continue
            }
            lieflip::contact_row $type $contact $pitch {*}$line
        }
    }

    # draw the n-well under the ring
    if {$kind eq "n"} {
        set wx1 [expr {$ox1 - $enclosure}]
        set wy1 [expr {$oy1 - $enclosure}]
        set wx2 [expr {$ox2 + $enclosure}]
        set wy2 [expr {$oy2 + $enclosure}]
        if {$fill} {
            lieflip::paint_um nwell $wx1 $wy1 $wx2 $wy2
        } else {
            set hx1 [expr {$ix1 + $enclosure}]
            set hy1 [expr {$iy1 + $enclosure}]
            set hx2 [expr {$ix2 - $enclosure}]
            set hy2 [expr {$iy2 - $enclosure}]
            foreach well [list [list $wx1 $wy1 $wx2 $hy1] [list $wx1 $hy2 $wx2 $wy2] \
                [list $wx1 $wy1 $hx1 $wy2] [list $hx2 $wy1 $wx2 $wy2]] {
                lieflip::paint_um nwell {*}$well
            }
        }
    }

    # label the ring on the bottom side of its metal, or on the first other side with metal1
    set port [list metal1 $cx1 [expr {$cy1 - $metal_half}] $cx2 [expr {$cy1 + $metal_half}]]
    foreach side {left right top} {
        if {"bottom" in $open && $side ni $open} {
            set port [list metal1 {*}[dict get $metal_sides $side]]
            break
        }
    }
    lieflip::label_um $net {*}$port
    set ports [dict create $net [list metal1 {*}[lmap value [lrange $port 1 end] {lieflip::round_um $value}]]]

    property lieflip_proc [string range $caller 9 end]
    select top cell
    return [list $name $ports]
}

# place a cell inside a new ring in a new top cell
#
# Returns the ring's ports. The ring has the default clearance around the cell's
# bounding box, shifted by the offset.
proc lieflip::place_in_ring {cell kind top {offset {0 0}}} {
    lassign $offset dx dy
    lassign [lieflip::cell_bbox $cell] x1 y1 x2 y2
    set box [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    if {$kind eq "p"} {
        lassign [lieflip::ptap_ring -box $box] ring ports
    } else {
        lassign [lieflip::nwell_ring -box $box] ring ports
    }
    if {[lsearch -exact [cellname list allcells] $top] < 0} {
        lieflip::new_cell $top
    } else {
        load $top -silent
    }
    lieflip::place $cell ${cell}_0 $dx $dy
    lieflip::place $ring ${ring}_0 0 0
    return $ports
}

# move each port of a placed cell by an offset
proc lieflip::shift_ports {ports offset} {
    lassign $offset dx dy
    dict for {name place} $ports {
        lassign $place layer x1 y1 x2 y2
        dict set ports $name [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
            [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    return $ports
}
