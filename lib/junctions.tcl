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

    # size the inner and end columns
    #
    # The drawing procs widen the column pitch for a wide metal1 column or a gate
    # shorter than 0.18 um, neither of which a device of this rule has, so an inner
    # column spans the contact and its licon.11 spacing on both sides.
    set contact [lieflip::rules::get licon_size]
    set inner [expr {$contact + 2 * [lieflip::rules::get licon_to_gate]}]
    set outer [expr {$inner / 2.0 + $contact / 2.0 + [lieflip::rules::get diff_over_licon_end]}]

    # add up the source and drain columns
    set totals [dict create as 0.0 ps 0.0 ad 0.0 pd 0.0]
    for {set k 0} {$k <= $fingers} {incr k} {
        set span [expr {$k == 0 || $k == $fingers ? $outer : $inner}]
        set side [expr {$k % 2 ? "d" : "s"}]
        dict set totals a$side [expr {[dict get $totals a$side] + $span * $finger}]
        dict set totals p$side [expr {[dict get $totals p$side] + 2 * ($span + $finger)}]
    }

    # round them as switch_junction_sizes does
    set sizes [dict create fingers $fingers finger [format %g $finger]]
    foreach key {ad as pd ps} {
        dict set sizes $key [expr {round([dict get $totals $key] * 1e4) / 1e4}]
    }
    return $sizes
}
