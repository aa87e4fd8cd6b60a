# Matched pair, diode-connected MOS and mirror procs

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib lieflip.tcl]
source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# draw an NMOS pair of four 2 um fingers per device, with any option replaced
proc sample_pair {name args} {
    return [lieflip::matched_pair -type nfet_g5v0d10v5 -width 8 -length 1 -fingers 4 \
        -name $name {*}$args]
}

# draw an NMOS diode of two 5 um fingers rated 0.6 mA, with any option replaced
proc sample_diode {name args} {
    return [lieflip::diode_mos -type nfet_g5v0d10v5 -width 10 -fingers 2 -length 0.5 \
        -current 0.6 -name $name {*}$args]
}

# draw an NMOS 1:2 mirror of 2 um units, with any option replaced
proc sample_mirror {name args} {
    return [lieflip::mirror -type nfet_g5v0d10v5 -width 2 -length 1 -ratio 2 \
        -name $name {*}$args]
}

# centroid of the fingers of one gate net, in finger pitches
proc centroid {gates net} {
    set sum 0
    set count 0
    foreach index [lsearch -all -exact $gates $net] {
        incr sum $index
        incr count
    }
    return [expr {double($sum) / $count}]
}

# nets on both sides of every finger, to find a drain shared by two devices
proc finger_sides {gates columns} {
    set sides {}
    for {set k 0} {$k < [llength $gates]} {incr k} {
        lappend sides [list [lindex $gates $k] [lindex $columns $k] [lindex $columns [expr {$k + 1}]]]
    }
    return $sides
}

# run the full DRC over a cell placed inside a new ring of its kind
#
# A pair or a mirror has no body tie of its own, so it is clean only inside a ring. The
# ringed cell is flattened, because Magic keeps the errors that a subcell has alone.
proc ringed_drc {result kind} {
    set cell [lindex $result 0]
    lieflip::place_in_ring $cell $kind ${cell}_ringed
    flatten ${cell}_flat
    return [drc_errors ${cell}_flat]
}

# check the ports of a new cell against their labels
proc ports_match {result} {
    lassign $result name ports
    set labels [port_labels $name $ports]
    return [expr {$labels eq [sorted_ports $ports] ? "match" : "labels $labels, ports $ports"}]
}

# Matched pair parameters

test devices-pair-1.1 {gate length below hvpoly.13 is refused} -body {
    refused sample_pair devices_pair_length_low -length 0.495
} -returnCodes error -match glob -result {*gate length 0.495 um is below the 0.5 um of hvpoly.13*}

test devices-pair-1.2 {gate length at hvpoly.13 is accepted} -body {
    lindex [sample_pair devices_pair_length_min -length 0.5] 0
} -result devices_pair_length_min

test devices-pair-1.3 {fingers below 4 are refused} -body {
    refused sample_pair devices_pair_fingers_2 -fingers 2
} -returnCodes error -match glob -result {*fingers per device must be a whole multiple of 4, not "2"*}

test devices-pair-1.4 {fingers that are no multiple of 4 are refused} -body {
    refused sample_pair devices_pair_fingers_6 -width 12 -fingers 6
} -returnCodes error -match glob -result {*whole multiple of 4, not "6"*}

test devices-pair-1.5 {fingers that are no number are refused} -body {
    refused sample_pair devices_pair_fingers_text -fingers four
} -returnCodes error -match glob -result {*whole multiple of 4, not "four"*}

test devices-pair-1.6 {eight fingers are accepted} -body {
    lindex [sample_pair devices_pair_fingers_8 -width 16 -fingers 8] 0
} -result devices_pair_fingers_8

test devices-pair-2.1 {a finger below difftap.2 is refused} -body {
    refused sample_pair devices_pair_finger_low -width 1.66
} -returnCodes error -match glob -result {*device width 1.66 um splits into 4 fingers of 0.415 um, below the 0.42 um of difftap.2*}

test devices-pair-2.2 {a finger at difftap.2 is accepted} -body {
    lindex [sample_pair devices_pair_finger_min -width 1.68] 0
} -result devices_pair_finger_min

test devices-pair-2.3 {a width that splits into off-grid fingers is refused} -body {
    refused sample_pair devices_pair_finger_grid -width 1.71
} -returnCodes error -match glob -result {*device width 1.71 um splits into 4 fingers of 0.4275 um, which are off the 0.005 um grid*}

test devices-pair-2.4 {a finger past row_finger_max is refused} -body {
    set width [expr {4 * ([lieflip::row_finger_max] + 0.005)}]
    refused sample_pair devices_pair_finger_high -width $width
} -returnCodes error -match glob -result {*device width 100.66 um splits into 4 fingers of 25.165 um, above 25.16 um*LU.2*}

test devices-pair-2.5 {a negative width is refused} -body {
    refused sample_pair devices_pair_width_negative -width -8
} -returnCodes error -match glob -result {*device width must be positive, not -8 um*}

test devices-pair-3.1 {an unknown device type is refused} -body {
    refused sample_pair devices_pair_type -type nfet_nokit
} -returnCodes error -match glob -result {*device type nfet_nokit is not one of*}

test devices-pair-3.2 {another kit is refused} -body {
    refused sample_pair devices_pair_kit -kit nokit
} -returnCodes error -match glob -result {*kit nokit is not supported*}

test devices-pair-3.3 {an unknown option is refused} -body {
    refused sample_pair devices_pair_option -colour red
} -returnCodes error -match glob -result {*unknown option -colour*}

test devices-pair-3.4 {a missing option is refused} -body {
    refused lieflip::matched_pair -type nfet_g5v0d10v5 -width 8 -length 1 -name devices_pair_missing
} -returnCodes error -match glob -result {*option -fingers is required*}

# Matched pair order

test devices-pair-4.1 {four fingers give ABBA units with dummies at both ends} -body {
    lieflip::pair_order 4
} -result {{{} GA GA GB GB GB GB GA GA {}} {S S DA S DB S DB S DA S S}}

test devices-pair-4.2 {both devices share one centroid at 4, 8 and 12 fingers} -body {
    lmap fingers {4 8 12} {
        lassign [lieflip::pair_order $fingers] gates
        expr {[centroid $gates GA] == [centroid $gates GB] ? "same" : "apart"}
    }
} -result {same same same}

test devices-pair-4.3 {every finger lies between its own drain and the source} -body {
    lassign [lieflip::pair_order 8] gates columns
    set wrong {}
    foreach side [finger_sides $gates $columns] {
        lassign $side gate left right
        set drain [string map {G D} $gate]
        if {$gate eq ""} {
            set good [expr {$left eq "S" && $right eq "S"}]
        } else {
            set good [expr {[lsort [list $left $right]] eq [lsort [list $drain S]]}]
        }
        if {!$good} {
            lappend wrong $side
        }
    }
    set wrong
} -result {}

test devices-pair-4.4 {each device has as many fingers as asked} -body {
    lassign [lieflip::pair_order 8] gates
    list [llength [lsearch -all -exact $gates GA]] [llength [lsearch -all -exact $gates GB]]
} -result {8 8}

# Matched pair cells

test devices-pair-5.1 {pair ports are the two gates, the two drains and the source} -body {
    lsort [dict keys [lindex [sample_pair devices_pair_ports] 1]]
} -result {DA DB GA GB S}

test devices-pair-5.2 {pair port labels sit on the returned rectangles} -body {
    ports_match [sample_pair devices_pair_labels]
} -result match

test devices-pair-5.3 {NMOS pair in a p-tap ring is DRC clean} -body {
    ringed_drc [sample_pair devices_pair_drc_n] p
} -result 0

test devices-pair-5.4 {PMOS pair of the narrowest fingers and shortest gates in an n-well ring is DRC clean} -body {
    ringed_drc [sample_pair devices_pair_drc_p -type pfet_g5v0d10v5 -width 1.68 -length 0.5] n
} -result 0

test devices-pair-5.5 {NMOS pair of eight long fingers in a p-tap ring is DRC clean} -body {
    ringed_drc [sample_pair devices_pair_drc_long -width 40 -fingers 8 -length 4] p
} -result 0

test devices-pair-5.6 {NMOS pair of fingers at row_finger_max in a p-tap ring is DRC clean} -body {
    set width [expr {4 * [lieflip::row_finger_max]}]
    ringed_drc [sample_pair devices_pair_drc_wide -width $width] p
} -result 0

test devices-pair-5.7 {PMOS pair of fingers at row_finger_max in an n-well ring is DRC clean} -body {
    set width [expr {4 * [lieflip::row_finger_max]}]
    ringed_drc [sample_pair devices_pair_drc_wide_p -type pfet_g5v0d10v5 -width $width] n
} -result 0

# Diode-connected MOS parameters

test devices-diode-1.1 {gate length below hvpoly.13 is refused} -body {
    refused sample_diode devices_diode_length_low -length 0.495
} -returnCodes error -match glob -result {*gate length 0.495 um is below the 0.5 um of hvpoly.13*}

test devices-diode-1.2 {zero fingers are refused} -body {
    refused sample_diode devices_diode_fingers_zero -fingers 0
} -returnCodes error -match glob -result {*fingers must be a whole number of 1 or more, not "0"*}

test devices-diode-1.3 {a fractional finger count is refused} -body {
    refused sample_diode devices_diode_fingers_fraction -fingers 1.5
} -returnCodes error -match glob -result {*fingers must be a whole number of 1 or more, not "1.5"*}

test devices-diode-1.4 {a finger below difftap.2 is refused} -body {
    refused sample_diode devices_diode_finger_low -width 0.83
} -returnCodes error -match glob -result {*finger width 0.415 um is below*0.42*difftap.2*}

test devices-diode-1.5 {a finger at difftap.2 is accepted} -body {
    lindex [sample_diode devices_diode_finger_min -width 0.84] 0
} -result devices_diode_finger_min

test devices-diode-1.6 {a width that splits into off-grid fingers is refused} -body {
    refused sample_diode devices_diode_finger_grid -width 10.005
} -returnCodes error -match glob -result {*total width 10.005 um gives 5.0025 um fingers, which are off the 0.005 um grid*}

test devices-diode-1.7 {a finger past finger_max is refused} -body {
    set width [expr {2 * ([lieflip::finger_max] + 0.005)}]
    refused sample_diode devices_diode_finger_high -width $width
} -returnCodes error -match glob -result {*finger width 27.705 um is above 27.7 um*LU.2*}

test devices-diode-1.8 {a rated current of zero is refused} -body {
    refused sample_diode devices_diode_current_zero -current 0
} -returnCodes error -match glob -result {*rated current must be a positive number in mA, not "0"*}

test devices-diode-1.9 {a missing rated current is refused} -body {
    refused lieflip::diode_mos -type nfet_g5v0d10v5 -width 10 -fingers 2 -length 0.5 \
        -name devices_diode_missing
} -returnCodes error -match glob -result {*option -current is required*}

test devices-diode-1.10 {a finger width option is refused} -body {
    refused sample_diode devices_diode_finger_option -finger 5
} -returnCodes error -match glob -result {*unknown option -finger*}

# Diode-connected MOS cells

test devices-diode-2.1 {diode ports are the drain, the source and the body, with no gate} -body {
    lsort [dict keys [lindex [sample_diode devices_diode_ports] 1]]
} -result {B D S}

test devices-diode-2.2 {diode port labels sit on the returned rectangles} -body {
    ports_match [sample_diode devices_diode_labels]
} -result match

test devices-diode-2.3 {diode records its proc and rated current} -body {
    load [lindex [sample_diode devices_diode_rating -current 0.75] 0] -silent
    list [property lieflip_proc] [property lieflip_rated_current_ma] [property lieflip_fingers]
} -result {diode_mos 0.75 2}

test devices-diode-2.4 {default diode name carries its finger count and rating} -body {
    lindex [lieflip::diode_mos -type pfet_g5v0d10v5 -width 12 -fingers 3 -length 0.5 -current 0.6] 0
} -result lieflip_dmos_p_w12_n3_l0p5_i0p6

test devices-diode-2.5 {NMOS diode of one finger is DRC clean} -body {
    drc_errors [lindex [sample_diode devices_diode_drc_one -width 5 -fingers 1] 0]
} -result 0

test devices-diode-2.6 {PMOS diode of three fingers is DRC clean} -body {
    drc_errors [lindex [sample_diode devices_diode_drc_p -type pfet_g5v0d10v5 -width 15 -fingers 3] 0]
} -result 0

test devices-diode-2.7 {PMOS diode with stacked straps at 6 mA is DRC clean} -body {
    drc_errors [lindex [sample_diode devices_diode_drc_stack -type pfet_g5v0d10v5 -width 60 \
        -fingers 6 -current 6 -straps {metal2 metal3}] 0]
} -result 0

test devices-diode-2.8 {NMOS diode of the narrowest fingers is DRC clean} -body {
    drc_errors [lindex [sample_diode devices_diode_drc_narrow -width 1.26 -fingers 3] 0]
} -result 0

# Mirror parameters

test devices-mirror-1.1 {gate length below hvpoly.13 is refused} -body {
    refused sample_mirror devices_mirror_length_low -length 0.495
} -returnCodes error -match glob -result {*gate length 0.495 um is below the 0.5 um of hvpoly.13*}

test devices-mirror-1.2 {ratio 0 is refused} -body {
    refused sample_mirror devices_mirror_ratio_zero -ratio 0
} -returnCodes error -match glob -result {*ratio must be a whole number from 1 to 64, not "0"*}

test devices-mirror-1.3 {ratio 65 is refused} -body {
    refused sample_mirror devices_mirror_ratio_high -ratio 65
} -returnCodes error -match glob -result {*ratio must be a whole number from 1 to 64, not "65"*}

test devices-mirror-1.4 {a fractional ratio is refused} -body {
    refused sample_mirror devices_mirror_ratio_fraction -ratio 2.5
} -returnCodes error -match glob -result {*ratio must be a whole number from 1 to 64, not "2.5"*}

test devices-mirror-1.5 {ratios 1 and 64 are accepted} -body {
    list [lindex [sample_mirror devices_mirror_ratio_one -ratio 1] 0] \
        [lindex [sample_mirror devices_mirror_ratio_max -ratio 64] 0]
} -result {devices_mirror_ratio_one devices_mirror_ratio_max}

test devices-mirror-2.1 {a unit below two fingers of difftap.2 is refused} -body {
    refused sample_mirror devices_mirror_width_low -width 0.83
} -returnCodes error -match glob -result {*unit width 0.83 um splits into 2 fingers of 0.415 um, below the 0.42 um of difftap.2*}

test devices-mirror-2.2 {a unit of two fingers at difftap.2 is accepted} -body {
    lindex [sample_mirror devices_mirror_width_min -width 0.84] 0
} -result devices_mirror_width_min

test devices-mirror-2.3 {a unit that splits into off-grid fingers is refused} -body {
    refused sample_mirror devices_mirror_width_grid -width 0.845
} -returnCodes error -match glob -result {*unit width 0.845 um splits into 2 fingers of 0.4225 um, which are off the 0.005 um grid*}

test devices-mirror-2.4 {a unit past two fingers of row_finger_max is refused} -body {
    set width [expr {2 * ([lieflip::row_finger_max] + 0.005)}]
    refused sample_mirror devices_mirror_width_high -width $width
} -returnCodes error -match glob -result {*unit width 50.33 um splits into 2 fingers of 25.165 um, above 25.16 um*LU.2*}

test devices-mirror-2.5 {a unit width that is no number is refused} -body {
    refused sample_mirror devices_mirror_width_text -width wide
} -returnCodes error -match glob -result {*unit width must be a number in um, not "wide"*}

# Mirror order

test devices-mirror-3.1 {ratio 4 puts the input unit in the middle} -body {
    lindex [lieflip::mirror_order 4] 1
} -result {S S OUT S OUT S IN S OUT S OUT S S}

test devices-mirror-3.2 {ratio 3 puts the input unit half a unit left of centre} -body {
    lindex [lieflip::mirror_order 3] 1
} -result {S S OUT S IN S OUT S OUT S S}

test devices-mirror-3.3 {every finger of a ratio-5 row is an input finger with a dummy at both ends} -body {
    lassign [lieflip::mirror_order 5] gates columns
    list [lindex $gates 0] [lindex $gates end] [llength [lsearch -all -exact $gates IN]] \
        [llength [lsearch -all -exact $columns OUT]] [llength [lsearch -all -exact $columns IN]]
} -result {{} {} 12 5 1}

# Mirror cells

test devices-mirror-4.1 {mirror ports are the input, the output and the source} -body {
    lsort [dict keys [lindex [sample_mirror devices_mirror_ports] 1]]
} -result {IN OUT S}

test devices-mirror-4.2 {mirror port labels sit on the returned rectangles} -body {
    ports_match [sample_mirror devices_mirror_labels]
} -result match

test devices-mirror-4.3 {mirror records its ratio} -body {
    load [lindex [sample_mirror devices_mirror_property -ratio 3] 0] -silent
    list [property lieflip_proc] [property lieflip_ratio]
} -result {mirror 3}

test devices-mirror-4.4 {NMOS mirror of ratio 1 and the narrowest unit in a p-tap ring is DRC clean} -body {
    ringed_drc [sample_mirror devices_mirror_drc_one -width 0.84 -length 0.5 -ratio 1] p
} -result 0

test devices-mirror-4.5 {PMOS mirror of odd ratio 3 in an n-well ring is DRC clean} -body {
    ringed_drc [sample_mirror devices_mirror_drc_p -type pfet_g5v0d10v5 -ratio 3] n
} -result 0

test devices-mirror-4.6 {NMOS mirror of ratio 8 and long gates in a p-tap ring is DRC clean} -body {
    ringed_drc [sample_mirror devices_mirror_drc_long -width 10 -length 4 -ratio 8] p
} -result 0

test devices-mirror-4.7 {a bare NMOS mirror breaks LU.2, so it needs a ring} -body {
    string match "*LU.2*" [drc_errors [lindex [sample_mirror devices_mirror_drc_bare] 0]]
} -result 1

cleanupTests
