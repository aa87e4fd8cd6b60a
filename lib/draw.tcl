# Drawing helpers for the lieflip procs

namespace eval lieflip {
    variable gate_bar_height 0.33
}

# round a length to the manufacturing grid
proc lieflip::to_grid {value} {
    set grid $lieflip::rules::grid
    return [expr {round($value / $grid) * $grid}]
}

# round a length up to the manufacturing grid
proc lieflip::up_to_grid {value} {
    set grid $lieflip::rules::grid
    return [expr {ceil($value / $grid - 1e-6) * $grid}]
}

# test whether a length lies on the grid
proc lieflip::on_grid {value} {
    set grid $lieflip::rules::grid
    return [expr {abs($value / $grid - round($value / $grid)) < 1e-6}]
}

# Magic internal units per um
proc lieflip::internal_per_um {} {
    return [expr {1.0 / [cif scale out]}]
}

# set the Magic box to a rectangle given in um
#
# The box is set in internal units, because a box given in um makes Magic print
# its size on every call.
proc lieflip::box_um {x1 y1 x2 y2} {
    set scale [lieflip::internal_per_um]
    foreach value [list $x1 $y1 $x2 $y2] {
        lappend corners [expr {int(round([lieflip::to_grid $value] * $scale))}]
    }
    units internal
    box values {*}$corners
}

# rectangle of the Magic box in um
proc lieflip::box_get {} {
    set scale [lieflip::internal_per_um]
    units internal
    return [lmap value [box values] {lieflip::round_um [expr {$value / $scale}]}]
}

# a length as printed in um
proc lieflip::round_um {value} {
    return [format %.3f [lieflip::to_grid $value]]
}

# paint one layer over a rectangle in um
proc lieflip::paint_um {layer x1 y1 x2 y2} {
    lieflip::box_um $x1 $y1 $x2 $y2
    paint $layer
}

# put a port label on a layer over a rectangle in um
proc lieflip::label_um {text layer x1 y1 x2 y2} {
    lieflip::box_um $x1 $y1 $x2 $y2
    label $text c $layer
}

# paint square contacts of one type at a fixed pitch along a line
#
# The line runs from (x1, y1) to (x2, y2) and is horizontal or vertical. A contact is
# centred on every pitch from the start, and the last one stays inside the end.
proc lieflip::contact_row {type size pitch x1 y1 x2 y2} {
    set half [expr {$size / 2.0}]
    set length [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
    set count [expr {int(floor(($length + 1e-6) / $pitch)) + 1}]
    set dx [expr {$x2 > $x1 ? 1 : ($x2 < $x1 ? -1 : 0)}]
    set dy [expr {$y2 > $y1 ? 1 : ($y2 < $y1 ? -1 : 0)}]
    for {set i 0} {$i < $count} {incr i} {
        set x [expr {$x1 + $dx * $i * $pitch}]
        set y [expr {$y1 + $dy * $i * $pitch}]
        lieflip::paint_um $type [expr {$x - $half}] [expr {$y - $half}] \
            [expr {$x + $half}] [expr {$y + $half}]
    }
    return $count
}

# start a new cell for a proc to draw in
proc lieflip::new_cell {name} {
    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "lieflip: cell $name exists already"
    }
    cellname create $name
    load $name -silent
    box values 0 0 0 0
}

# check the kit and the loaded technology
proc lieflip::require_kit {kit caller} {
    if {$kit ne $lieflip::rules::kit} {
        error "$caller: kit $kit is not supported, only $lieflip::rules::kit"
    }
    if {[catch {tech name} loaded] || $loaded ne $kit} {
        error "$caller: Magic has not loaded the $kit technology"
    }
}

# read -option value pairs against a dictionary of defaults
proc lieflip::parse_options {caller defaults arguments required} {
    if {[llength $arguments] % 2} {
        error "$caller: options come in -name value pairs"
    }
    set options $defaults
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {![string match -* $key] || ![dict exists $defaults $name]} {
            error "$caller: unknown option $key (known: [join [lmap k [dict keys $defaults] {string cat - $k}] {, }])"
        }
        dict set options $name $value
    }
    foreach name $required {
        if {[dict get $options $name] eq ""} {
            error "$caller: option -$name is required"
        }
    }
    return $options
}

# test for a finite number
proc lieflip::is_number {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < 1e6}]
}

# refuse a value that is not a positive number on the grid
proc lieflip::require_length {caller what value} {
    if {![lieflip::is_number $value]} {
        error "$caller: $what must be a number in um, not \"$value\""
    }
    if {$value <= 0} {
        error "$caller: $what must be positive, not $value um"
    }
    if {![lieflip::on_grid $value]} {
        error "$caller: $what $value um is off the $lieflip::rules::grid um grid"
    }
}

# refuse a value below the rule
proc lieflip::require_rule {caller what value key} {
    set limit [lieflip::rules::get $key]
    if {$value < $limit - 1e-9} {
        error "$caller: $what $value um is below the [format %g $limit] um of [lieflip::rules::name $key]"
    }
}

# draw a contacted poly gate bar from x = 0 with a metal1 pad on its left end
#
# Returns the contact row's bottom and top and the pad.
proc lieflip::gate_bar {bar right} {
    variable gate_bar_height
    set contact [lieflip::rules::get licon_size]
    set end [lieflip::rules::get poly_over_licon_end]
    lieflip::paint_um poly 0 $bar $right [expr {$bar + $gate_bar_height}]
    set pc_bottom [expr {$bar + $end}]
    set pc_top [expr {$pc_bottom + $contact}]
    lieflip::paint_um pc $end $pc_bottom [expr {$right - $end}] $pc_top
    lieflip::paint_um locali 0 $pc_bottom $right $pc_top
    lieflip::paint_um mcon 0.075 $pc_bottom 0.245 $pc_top
    set pad [list 0 [expr {$bar + 0.005}] 0.32 [expr {$bar + 0.325}]]
    lieflip::paint_um metal1 {*}$pad
    return [list $pc_bottom $pc_top $pad]
}

# bounding box of a cell in um
proc lieflip::cell_bbox {name} {
    load $name -silent
    select top cell
    return [lieflip::box_get]
}

# place a cell as an instance in the edit cell
proc lieflip::place {name instance x y} {
    lieflip::box_um $x $y $x $y
    getcell $name child 0 0
    identify $instance
}

# paint a port's metal in the edit cell and make it a port
#
# The label is a point at the centre of the metal, because Magic makes a port only
# from a label that no other label overlaps.
proc lieflip::pin {name place} {
    lassign $place layer x1 y1 x2 y2
    lieflip::paint_um $layer $x1 $y1 $x2 $y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    lieflip::label_um $name $layer $x $y $x $y
    port make
}

# join a metal2 rectangle to a metal1 rectangle with via1 cuts where they overlap
#
# The contact area keeps 0.03 um inside both, so that each metal encloses every
# cut by 0.085 um on all sides.
proc lieflip::via1_join {upper lower} {
    lassign $upper layer ux1 uy1 ux2 uy2
    lassign $lower layer lx1 ly1 lx2 ly2
    set x1 [expr {max($ux1, $lx1) + 0.03}]
    set y1 [expr {max($uy1, $ly1) + 0.03}]
    set x2 [expr {min($ux2, $lx2) - 0.03}]
    set y2 [expr {min($uy2, $ly2) - 0.03}]
    if {$x2 - $x1 < 0.26 - 1e-9 || $y2 - $y1 < 0.26 - 1e-9} {
        error "lieflip::via1_join: the rectangles overlap too little for a via1 cut"
    }
    lieflip::paint_um m2c $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}
