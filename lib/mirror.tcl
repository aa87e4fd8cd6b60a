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

proc lieflip::mirror {args} {
    set caller lieflip::mirror
    set options [lieflip::row_options $caller ratio $args "unit width"]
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
    lieflip::new_cell $name
    set ports [lieflip::draw_row $type $finger $length $gates $columns "" IN OUT "" S]
    set ports [lieflip::finish_row mirror $ports]
    property lieflip_ratio $ratio
    return [list $name $ports]
}
