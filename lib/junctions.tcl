# Junctions of a thick-oxide device for its schematic

# junction areas and perimeters of one device line, drawing nothing
#
# The sizes are those of the columns that lieflip::power_switch and lieflip::draw_row
# draw at their narrowest, 0.32 um of metal1: a contacted column between two gates
# at licon.11 from each, and an end column whose diffusion stops at licon.5c past
# its contact. A width above the widest finger of a row in its ring is split into
# equal fingers that share their inner columns, the even columns from the left
# being the source. The sizes are the totals of the whole width, so an instance
# line with m copies carries them as they are.
proc lieflip::device_junctions {args} {
    set caller lieflip::device_junctions
    set options [lieflip::parse_options $caller {type "" width "" length ""} $args \
        {type width length}]
    dict with options {}

    # check the parameters
    lieflip::device_type $caller $type
    lieflip::require_length $caller "width" $width
    lieflip::require_length $caller "gate length" $length
    lieflip::require_rule $caller "gate length" $length gate_length_min
    lieflip::require_rule $caller "width" $width channel_width_min

    # split the width into fingers
    set finger_limit [lieflip::row_finger_max]
    set fingers [expr {int(ceil($width / $finger_limit - 1e-9))}]
    set finger [expr {double($width) / $fingers}]
    if {![lieflip::on_grid $finger]} {
        error "$caller: width $width um splits into $fingers fingers of [format %g $finger] um, which are off the $lieflip::rules::grid um grid"
    }
    set finger [lieflip::to_grid $finger]

    # place the columns as a row draws them, and add up their junctions
    #
    # The drawing procs widen the column pitch for a wide metal1 column, which a
    # device of this rule does not have, so the row's narrow columns stand.
    set geometry [lieflip::row_geometry $length [expr {$fingers + 1}]]
    set gates [lmap x [lrange [dict get $geometry x] 0 end-1] {
        expr {$x + [dict get $geometry source_drain] / 2.0}
    }]
    set totals [lieflip::column_junctions $gates $length $finger \
        [dict get $geometry diff_left] [dict get $geometry diff_right]]

    # round them as switch_junction_sizes does
    set sizes [dict create fingers $fingers finger [format %g $finger]]
    foreach key {ad as pd ps} {
        dict set sizes $key [expr {round([dict get $totals $key] * 1e4) / 1e4}]
    }
    return $sizes
}
