# Common-centroid matched pair

# gate and column nets of a pair row
#
# The units of two fingers around one drain are ordered ABBA, and a dummy stands at
# both ends.
proc lieflip::pair_order {fingers} {
    set units {}
    for {set unit 0} {$unit < $fingers} {incr unit} {
        set device [expr {$unit % 4 == 0 || $unit % 4 == 3 ? "A" : "B"}]
        lappend units [list G$device D$device]
    }
    return [lieflip::row_order $units]
}

# check the options of a pair and plan its row
proc lieflip::pair_plan {caller arguments} {
    set options [lieflip::row_options $caller fingers $arguments "device width"]
    dict with options {}

    # check the finger count
    if {![string is integer -strict $fingers] || $fingers < 4 || $fingers % 4} {
        error "$caller: fingers per device must be a whole multiple of 4, not \"$fingers\", so that the ABBA units of two fingers share one centroid"
    }
    set finger [lieflip::row_finger $caller "device width" $width $fingers]
    if {$name eq ""} {
        set name [string map {. p} "lieflip_pair_[string index $type 0]_w${width}_l${length}_n${fingers}"]
    }

    lassign [lieflip::pair_order $fingers] gates columns
    return [dict create name $name type $type finger $finger length $length fingers $fingers \
        gates $gates columns $columns top_gate GA bottom_gate GB top_strap DA bottom_strap DB \
        middle S]
}

proc lieflip::matched_pair {args} {
    set plan [lieflip::pair_plan lieflip::matched_pair $args]
    dict with plan {}

    lieflip::new_cell $name
    set ports [lieflip::draw_row $type $finger $length $gates $columns $top_gate $bottom_gate \
        $top_strap $bottom_strap $middle]
    set ports [lieflip::finish_row matched_pair $ports]
    property lieflip_fingers $fingers
    return [list $name $ports]
}
