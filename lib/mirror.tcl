# Two-transistor current mirror

# gate and column nets of a mirror row
#
# The input unit of two fingers stands in the middle of the output units, half a unit
# left of centre for an odd ratio, and a dummy stands at both ends.
proc lieflip::mirror_order {ratio} {
    set input [expr {$ratio / 2}]
    set units {}
    for {set unit 0} {$unit <= $ratio} {incr unit} {
        lappend units [list IN [expr {$unit == $input ? "IN" : "OUT"}]]
    }
    return [lieflip::row_order $units]
}

# check the options of a mirror and plan its row
proc lieflip::mirror_plan {caller arguments} {
    set options [lieflip::row_options $caller ratio $arguments "unit width"]
    dict with options {}

    # check the ratio
    if {![string is integer -strict $ratio] || $ratio < 1 || $ratio > 64} {
        error "$caller: ratio must be a whole number from 1 to 64, not \"$ratio\""
    }
    set finger [lieflip::row_finger $caller "unit width" $width 2]
    if {$name eq ""} {
        set name [string map {. p} "lieflip_mirror_[string index $type 0]_w${width}_l${length}_r${ratio}"]
    }

    lassign [lieflip::mirror_order $ratio] gates columns
    return [dict create name $name type $type finger $finger length $length ratio $ratio \
        gates $gates columns $columns top_gate "" bottom_gate IN top_strap OUT bottom_strap "" \
        middle S]
}

proc lieflip::mirror {args} {
    set plan [lieflip::mirror_plan lieflip::mirror $args]
    dict with plan {}

    lieflip::new_cell $name
    set ports [lieflip::draw_row $type $finger $length $gates $columns $top_gate $bottom_gate \
        $top_strap $bottom_strap $middle]
    set ports [lieflip::finish_row mirror $ports]
    property lieflip_ratio $ratio
    return [list $name $ports]
}
