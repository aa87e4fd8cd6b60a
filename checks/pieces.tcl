# Connected pieces of rectangles, for the checks

namespace eval pieces {}

# find a union-find root
proc pieces::root {forest_name i} {
    upvar 1 $forest_name forest
    while {$forest($i) != $i} {
        set forest($i) $forest($forest($i))
        set i $forest($i)
    }
    return $i
}

# piece of every rectangle, given as the index of one rectangle of the piece
#
# Rectangles that meet only at a corner stay apart, as they do in Magic.
proc pieces::roots {rects} {
    set count [llength $rects]
    for {set i 0} {$i < $count} {incr i} {
        set forest($i) $i
    }
    set order [lsort -indices -integer -index 0 $rects]
    for {set k 0} {$k < $count} {incr k} {
        set i [lindex $order $k]
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        for {set m [expr {$k + 1}]} {$m < $count} {incr m} {
            set j [lindex $order $m]
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            if {$bx1 > $ax2} {
                break
            }
            set overlap_x [expr {min($ax2, $bx2) - $bx1}]
            set overlap_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {$overlap_y >= 0 && ($overlap_x > 0 || $overlap_y > 0)} {
                set forest([pieces::root forest $i]) [pieces::root forest $j]
            }
        }
    }
    set roots {}
    for {set i 0} {$i < $count} {incr i} {
        lappend roots [pieces::root forest $i]
    }
    return $roots
}

# rectangles grouped into their pieces
proc pieces::groups {rects} {
    set groups [dict create]
    foreach rect $rects root [pieces::roots $rects] {
        dict lappend groups $root $rect
    }
    return [dict values $groups]
}

# bounding box of rectangles
proc pieces::bounds {rects} {
    lassign [lindex $rects 0] x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect ax1 ay1 ax2 ay2
        set x1 [expr {min($x1, $ax1)}]
        set y1 [expr {min($y1, $ay1)}]
        set x2 [expr {max($x2, $ax2)}]
        set y2 [expr {max($y2, $ay2)}]
    }
    return [list $x1 $y1 $x2 $y2]
}
