# Power switch and guard ring procs

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. lib lieflip.tcl]

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# draw a 10 um NMOS switch of two 5 um fingers, with any option replaced
proc sample_switch {name args} {
    return [lieflip::power_switch -type nfet_g5v0d10v5 -width 10 -finger 5 -length 0.5 \
        -current 1 -name $name {*}$args]
}

# Power switch gate length

test procs-switch-1.1 {gate length below hvpoly.13 is refused} -body {
    refused sample_switch procs_sw_length_low -length 0.495
} -returnCodes error -match glob -result {*gate length 0.495 um is below the 0.5 um of hvpoly.13*}

test procs-switch-1.2 {gate length at hvpoly.13 is accepted} -body {
    lindex [sample_switch procs_sw_length_min -length 0.5] 0
} -result procs_sw_length_min

test procs-switch-1.3 {off-grid gate length is refused} -body {
    refused sample_switch procs_sw_length_grid -length 0.5025
} -returnCodes error -match glob -result {*gate length 0.5025 um is off the 0.005 um grid*}

test procs-switch-1.4 {zero gate length is refused} -body {
    refused sample_switch procs_sw_length_zero -length 0
} -returnCodes error -match glob -result {*gate length must be positive, not 0 um*}

test procs-switch-1.5 {negative gate length is refused} -body {
    refused sample_switch procs_sw_length_negative -length -0.5
} -returnCodes error -match glob -result {*gate length must be positive, not -0.5 um*}

test procs-switch-1.6 {non-numeric gate length is refused} -body {
    refused sample_switch procs_sw_length_text -length half
} -returnCodes error -match glob -result {*gate length must be a number in um, not "half"*}

# Power switch finger width

test procs-switch-2.1 {finger width below difftap.2 is refused} -body {
    refused sample_switch procs_sw_finger_low -width 0.415 -finger 0.415
} -returnCodes error -match glob -result {*finger width 0.415 um is below*0.42*difftap.2*}

test procs-switch-2.2 {finger width at difftap.2 is accepted} -body {
    lindex [sample_switch procs_sw_finger_min -width 0.42 -finger 0.42] 0
} -result procs_sw_finger_min

test procs-switch-2.3 {finger width past finger_max is refused} -body {
    set finger [format %.3f [expr {[lieflip::finger_max] + 0.005}]]
    refused sample_switch procs_sw_finger_high -width $finger -finger $finger
} -returnCodes error -match glob -result {*finger width 27.705 um is above 27.7 um*LU.2*}

test procs-switch-2.4 {finger width at finger_max is accepted} -body {
    set finger [lieflip::finger_max]
    lindex [sample_switch procs_sw_finger_max -width $finger -finger $finger] 0
} -result procs_sw_finger_max

test procs-switch-2.5 {off-grid finger width is refused} -body {
    refused sample_switch procs_sw_finger_grid -width 10 -finger 5.0025
} -returnCodes error -match glob -result {*finger width 5.0025 um is off the 0.005 um grid*}

test procs-switch-2.6 {zero finger width is refused} -body {
    refused sample_switch procs_sw_finger_zero -finger 0
} -returnCodes error -match glob -result {*finger width must be positive, not 0 um*}

test procs-switch-2.7 {negative finger width is refused} -body {
    refused sample_switch procs_sw_finger_negative -finger -5
} -returnCodes error -match glob -result {*finger width must be positive, not -5 um*}

test procs-switch-2.8 {non-numeric finger width is refused} -body {
    refused sample_switch procs_sw_finger_text -finger 5um
} -returnCodes error -match glob -result {*finger width must be a number in um, not "5um"*}

# Power switch total width

test procs-switch-3.1 {total width that is not a whole number of fingers is refused} -body {
    refused sample_switch procs_sw_width_fraction -width 12.5 -finger 5
} -returnCodes error -match glob -result {*total width 12.5 um is not a whole number of 5 um fingers*}

# Whole numbers in um must not turn the finger count into an integer division.
test procs-switch-3.2 {total width in whole um that is not a whole number of fingers is refused} -body {
    refused sample_switch procs_sw_width_integer -width 12 -finger 5
} -returnCodes error -match glob -result {*total width 12 um is not a whole number of 5 um fingers*}

test procs-switch-3.3 {total width below one finger is refused} -body {
    refused sample_switch procs_sw_width_short -width 3 -finger 5
} -returnCodes error -match glob -result {*total width 3 um is not a whole number of 5 um fingers*}

test procs-switch-3.4 {off-grid total width is refused} -body {
    refused sample_switch procs_sw_width_grid -width 10.0025
} -returnCodes error -match glob -result {*total width 10.0025 um is off the 0.005 um grid*}

test procs-switch-3.5 {zero total width is refused} -body {
    refused sample_switch procs_sw_width_zero -width 0
} -returnCodes error -match glob -result {*total width must be positive, not 0 um*}

test procs-switch-3.6 {negative total width is refused} -body {
    refused sample_switch procs_sw_width_negative -width -10
} -returnCodes error -match glob -result {*total width must be positive, not -10 um*}

test procs-switch-3.7 {non-numeric total width is refused} -body {
    refused sample_switch procs_sw_width_text -width ten
} -returnCodes error -match glob -result {*total width must be a number in um, not "ten"*}

test procs-switch-3.8 {infinite total width is refused by name} -body {
    refused sample_switch procs_sw_width_infinite -width Inf
} -returnCodes error -match glob -result {*total width*Inf*}

# Power switch rated current

test procs-switch-4.1 {zero rated current is refused} -body {
    refused sample_switch procs_sw_current_zero -current 0
} -returnCodes error -match glob -result {*rated current must be a positive number in mA, not "0"*}

test procs-switch-4.2 {negative rated current is refused} -body {
    refused sample_switch procs_sw_current_negative -current -1
} -returnCodes error -match glob -result {*rated current must be a positive number in mA, not "-1"*}

test procs-switch-4.3 {non-numeric rated current is refused} -body {
    refused sample_switch procs_sw_current_text -current lots
} -returnCodes error -match glob -result {*rated current must be a positive number in mA, not "lots"*}

test procs-switch-4.4 {infinite rated current is refused by name} -body {
    refused sample_switch procs_sw_current_infinite -current Inf
} -returnCodes error -match glob -result {*rated current*Inf*}

# Power switch straps

test procs-switch-5.1 {metal1 straps are refused} -body {
    refused sample_switch procs_sw_straps_m1 -straps metal1
} -returnCodes error -match glob -result {*straps must be metal2 or {metal2 metal3}, not "metal1"*}

test procs-switch-5.2 {metal3 straps alone are refused} -body {
    refused sample_switch procs_sw_straps_m3 -straps metal3
} -returnCodes error -match glob -result {*straps must be metal2 or {metal2 metal3}, not "metal3"*}

test procs-switch-5.3 {three strap layers are refused} -body {
    refused sample_switch procs_sw_straps_m4 -straps {metal2 metal3 metal4}
} -returnCodes error -match glob -result {*straps must be metal2 or {metal2 metal3}, not "metal2 metal3 metal4"*}

test procs-switch-5.4 {metal2 and metal3 straps are accepted} -body {
    lindex [sample_switch procs_sw_straps_m2m3 -straps {metal2 metal3}] 0
} -result procs_sw_straps_m2m3

# Power switch device type

test procs-switch-6.1 {unknown device type is refused} -body {
    refused sample_switch procs_sw_type_unknown -type nfet_thick
} -returnCodes error -match glob -result {*device type nfet_thick is not one of nfet_g5v0d10v5, pfet_g5v0d10v5*}

test procs-switch-6.2 {unknown full device name is refused} -body {
    refused sample_switch procs_sw_type_unknown_full -type sky130_fd_pr__nfet_thick
} -returnCodes error -match glob -result {*device type sky130_fd_pr__nfet_thick is not one of*}

test procs-switch-6.3 {short NMOS name is accepted} -body {
    lindex [sample_switch procs_sw_type_n_short -type nfet_g5v0d10v5] 0
} -result procs_sw_type_n_short

test procs-switch-6.4 {full NMOS name is accepted} -body {
    lindex [sample_switch procs_sw_type_n_full -type sky130_fd_pr__nfet_g5v0d10v5] 0
} -result procs_sw_type_n_full

test procs-switch-6.5 {short PMOS name is accepted} -body {
    lindex [sample_switch procs_sw_type_p_short -type pfet_g5v0d10v5] 0
} -result procs_sw_type_p_short

test procs-switch-6.6 {full PMOS name is accepted} -body {
    lindex [sample_switch procs_sw_type_p_full -type sky130_fd_pr__pfet_g5v0d10v5] 0
} -result procs_sw_type_p_full

# Power switch options and kit

test procs-switch-7.1 {unknown option is refused} -body {
    refused sample_switch procs_sw_option_unknown -colour red
} -returnCodes error -match glob -result {*unknown option -colour*}

test procs-switch-7.2 {missing required option is refused} -body {
    refused lieflip::power_switch -type nfet_g5v0d10v5 -width 10 -finger 5 -length 0.5 \
        -name procs_sw_option_missing
} -returnCodes error -match glob -result {*option -current is required*}

test procs-switch-7.3 {odd option count is refused} -body {
    refused lieflip::power_switch -type nfet_g5v0d10v5 -width 10 -finger 5 -length 0.5 \
        -current 1 -name
} -returnCodes error -match glob -result {*options come in -name value pairs*}

test procs-switch-7.4 {wrong kit is refused} -body {
    refused sample_switch procs_sw_kit -kit nokit
} -returnCodes error -match glob -result {*kit nokit is not supported*}

test procs-switch-7.5 {existing cell name is refused} -body {
    sample_switch procs_sw_twice
    refused sample_switch procs_sw_twice
} -returnCodes error -match glob -result {*cell procs_sw_twice exists already*}

# Ring width and contact pitch

test procs-ring-1.1 {ring width below licon.7 is refused} -body {
    refused lieflip::ptap_ring -box {0 0 4 3} -width 0.405 -name procs_ring_width_low
} -returnCodes error -match glob -result {*ring width 0.405 um is below 0.41 um*licon.7*}

test procs-ring-1.2 {ring width at licon.7 is accepted} -body {
    lindex [lieflip::ptap_ring -box {0 0 4 3} -width 0.41 -name procs_ring_width_min] 0
} -result procs_ring_width_min

test procs-ring-1.3 {contact pitch below ct.1 and ct.2 is refused} -body {
    refused lieflip::ptap_ring -box {0 0 4 3} -pitch 0.355 -name procs_ring_pitch_low
} -returnCodes error -match glob -result {*contact pitch 0.355 um is below 0.36 um*ct.1*ct.2*}

test procs-ring-1.4 {contact pitch at ct.1 and ct.2 is accepted} -body {
    lindex [lieflip::ptap_ring -box {0 0 4 3} -pitch 0.36 -name procs_ring_pitch_min] 0
} -result procs_ring_pitch_min

test procs-ring-1.5 {off-grid ring width is refused} -body {
    refused lieflip::nwell_ring -box {0 0 4 3} -width 0.4125 -name procs_ring_width_grid
} -returnCodes error -match glob -result {*ring width 0.4125 um is off the 0.005 um grid*}

test procs-ring-1.6 {zero ring width is refused} -body {
    refused lieflip::nwell_ring -box {0 0 4 3} -width 0 -name procs_ring_width_zero
} -returnCodes error -match glob -result {*ring width must be positive, not 0 um*}

test procs-ring-1.7 {negative contact pitch is refused} -body {
    refused lieflip::nwell_ring -box {0 0 4 3} -pitch -0.5 -name procs_ring_pitch_negative
} -returnCodes error -match glob -result {*contact pitch must be positive, not -0.5 um*}

test procs-ring-1.8 {non-numeric contact pitch is refused} -body {
    refused lieflip::ptap_ring -box {0 0 4 3} -pitch wide -name procs_ring_pitch_text
} -returnCodes error -match glob -result {*contact pitch must be a number in um, not "wide"*}

# Ring clearance

test procs-ring-2.1 {p-tap clearance below the minimum is refused} -body {
    set clearance [format %.3f [expr {[lieflip::ring_clearance_min p] - 0.005}]]
    refused lieflip::ptap_ring -box {0 0 4 3} -clearance $clearance -name procs_ring_p_clear_low
} -returnCodes error -match glob -result {*clearance 0.425 um is below the 0.43 um of hvdifftap.20*}

test procs-ring-2.2 {p-tap clearance at the minimum is accepted} -body {
    set clearance [lieflip::ring_clearance_min p]
    lindex [lieflip::ptap_ring -box {0 0 4 3} -clearance $clearance -name procs_ring_p_clear_min] 0
} -result procs_ring_p_clear_min

test procs-ring-2.3 {n-well clearance below the minimum is refused} -body {
    set clearance [format %.3f [expr {[lieflip::ring_clearance_min n] - 0.005}]]
    refused lieflip::nwell_ring -box {0 0 4 3} -clearance $clearance -name procs_ring_n_clear_low
} -returnCodes error -match glob -result {*clearance 0.325 um is below the 0.33 um of hvdifftap.19*}

test procs-ring-2.4 {n-well clearance at the minimum is accepted} -body {
    set clearance [lieflip::ring_clearance_min n]
    lindex [lieflip::nwell_ring -box {0 0 4 3} -clearance $clearance -name procs_ring_n_clear_min] 0
} -result procs_ring_n_clear_min

test procs-ring-2.5 {non-numeric clearance is refused} -body {
    refused lieflip::ptap_ring -box {0 0 4 3} -clearance far -name procs_ring_clear_text
} -returnCodes error -match glob -result {*clearance must be a number in um, not "far"*}

# Ring box

test procs-ring-3.1 {empty box is refused} -body {
    refused lieflip::ptap_ring -box {0 0 0 3} -name procs_ring_box_empty
} -returnCodes error -match glob -result {*box {0 0 0 3} is empty*}

test procs-ring-3.2 {inverted box is refused} -body {
    refused lieflip::nwell_ring -box {4 3 0 0} -name procs_ring_box_inverted
} -returnCodes error -match glob -result {*box {4 3 0 0} is empty*}

test procs-ring-3.3 {box of three numbers is refused} -body {
    refused lieflip::ptap_ring -box {0 0 4} -name procs_ring_box_three
} -returnCodes error -match glob -result {*box must be four numbers*not "0 0 4"*}

test procs-ring-3.4 {off-grid box corner is refused} -body {
    refused lieflip::nwell_ring -box {0 0 4.0025 3} -name procs_ring_box_grid
} -returnCodes error -match glob -result {*box corner "4.0025" is not a number on the 0.005 um grid*}

test procs-ring-3.5 {non-numeric box corner is refused} -body {
    refused lieflip::ptap_ring -box {0 0 4 top} -name procs_ring_box_text
} -returnCodes error -match glob -result {*box corner "top" is not a number*}

# Ring fill, options and kit

test procs-ring-4.1 {fill of 2 is refused} -body {
    refused lieflip::nwell_ring -box {0 0 4 3} -fill 2 -name procs_ring_fill_two
} -returnCodes error -match glob -result {*fill must be 0 or 1, not "2"*}

test procs-ring-4.2 {fill of yes is refused} -body {
    refused lieflip::nwell_ring -box {0 0 4 3} -fill yes -name procs_ring_fill_yes
} -returnCodes error -match glob -result {*fill must be 0 or 1, not "yes"*}

test procs-ring-4.3 {unknown option is refused} -body {
    refused lieflip::ptap_ring -box {0 0 4 3} -colour red -name procs_ring_option_unknown
} -returnCodes error -match glob -result {*unknown option -colour*}

test procs-ring-4.4 {missing box is refused} -body {
    refused lieflip::nwell_ring -name procs_ring_option_missing
} -returnCodes error -match glob -result {*option -box is required*}

test procs-ring-4.5 {odd option count is refused} -body {
    refused lieflip::ptap_ring -box {0 0 4 3} -name
} -returnCodes error -match glob -result {*options come in -name value pairs*}

test procs-ring-4.6 {wrong kit is refused by ptap_ring} -body {
    refused lieflip::ptap_ring -box {0 0 4 3} -kit nokit -name procs_ring_p_kit
} -returnCodes error -match glob -result {*kit nokit is not supported*}

test procs-ring-4.7 {wrong kit is refused by nwell_ring} -body {
    refused lieflip::nwell_ring -box {0 0 4 3} -kit nokit -name procs_ring_n_kit
} -returnCodes error -match glob -result {*kit nokit is not supported*}

# Results of good calls

test procs-result-1.1 {power switch returns its name and four ports} -body {
    lassign [sample_switch procs_result_switch] name ports
    list $name [lsort [dict keys $ports]] [dict map {port place} $ports {llength $place}]
} -result {procs_result_switch {B D G S} {S 5 D 5 G 5 B 5}}

test procs-result-1.2 {power switch ports lie on metal2 straps and metal1} -body {
    lassign [sample_switch procs_result_switch_layers] name ports
    dict map {port place} $ports {lindex $place 0}
} -result {S metal2 D metal2 G metal1 B metal1}

test procs-result-1.3 {power switch ports lie on metal3 with metal2 and metal3 straps} -body {
    lassign [sample_switch procs_result_switch_m3 -straps {metal2 metal3}] name ports
    dict map {port place} $ports {lindex $place 0}
} -result {S metal3 D metal3 G metal1 B metal1}

test procs-result-1.4 {power switch cell exists in Magic} -body {
    lassign [sample_switch procs_result_switch_exists] name ports
    expr {$name in [cellname list allcells]}
} -result 1

test procs-result-1.5 {each power switch port carries its label} -body {
    lassign [sample_switch procs_result_switch_labels -type pfet_g5v0d10v5] name ports
    set labels [port_labels $name $ports]
    expr {$labels eq [sorted_ports $ports] ? "match" : "labels $labels, ports $ports"}
} -result match

test procs-result-1.6 {each port carries its label with metal3 straps} -body {
    lassign [sample_switch procs_result_switch_labels_m3 -straps {metal2 metal3}] name ports
    set labels [port_labels $name $ports]
    expr {$labels eq [sorted_ports $ports] ? "match" : "labels $labels, ports $ports"}
} -result match

test procs-result-2.1 {p-tap ring returns VSUB} -body {
    lassign [lieflip::ptap_ring -box {0 0 4 3} -name procs_result_ring_p] name ports
    list $name [dict keys $ports] [lindex [dict get $ports VSUB] 0]
} -result {procs_result_ring_p VSUB metal1}

test procs-result-2.2 {n-well ring returns VNW} -body {
    lassign [lieflip::nwell_ring -box {0 0 4 3} -name procs_result_ring_n] name ports
    list $name [dict keys $ports] [lindex [dict get $ports VNW] 0]
} -result {procs_result_ring_n VNW metal1}

test procs-result-2.3 {ring returns a net given by name} -body {
    lassign [lieflip::nwell_ring -box {0 0 4 3} -net VDDIO -name procs_result_ring_net] name ports
    dict keys $ports
} -result VDDIO

test procs-result-2.4 {ring cells exist and carry their net label} -body {
    set found {}
    foreach proc {ptap_ring nwell_ring} cell {procs_result_ring_p_label procs_result_ring_n_label} {
        lassign [lieflip::$proc -box {0 0 4 3} -name $cell] name ports
        lappend found [expr {$name in [cellname list allcells]}]
        lappend found [expr {[port_labels $name $ports] eq [sorted_ports $ports]}]
    }
    set found
} -result {1 1 1 1}

# Power switch via arrays

# draw a switch with one via layer's rated current replaced, and restore it
proc switch_with_via_current {layer current name args} {
    set saved [lieflip::rules::via_current $layer]
    dict set lieflip::rules::via_current $layer $current
    set failed [catch {sample_switch $name {*}$args} result options]
    dict set lieflip::rules::via_current $layer $saved
    return -options $options $result
}

# height of a strap port
proc strap_height {result port} {
    lassign [dict get [lindex $result 1] $port] layer x1 y1 x2 y2
    return [format %.3f [expr {$y2 - $y1}]]
}

# 1 mA in one finger: a 1.54 um column holds 4 via1 cuts across, and at 0.05 mA a
# cut the 20 cuts need 5 rows, a band of 5 x 0.32 = 1.60 um above the 1.54 um strap
test procs-via-1.1 {a via1 array too small for the column current widens the band} -body {
    list [strap_height [sample_switch procs_via1_normal -width 5 -finger 5] S] \
        [strap_height [switch_with_via_current via1 0.05 procs_via1_low -width 5 -finger 5] S]
} -result {1.540 1.600}

# 2 mA in a stacked strap: at 0.01 mA a cut the 200 via2 cuts cannot fit in one row
# along the strap, so the via2 band and the strap grow
test procs-via-1.2 {a via2 band too small for the rated current widens the stacked strap} -body {
    set normal [sample_switch procs_via2_normal -current 2 -straps {metal2 metal3}]
    set low [switch_with_via_current via2 0.01 procs_via2_low -current 2 -straps {metal2 metal3}]
    lassign [dict get [lindex $low 1] S] layer x1 y1 x2 y2
    set along [lieflip::rules::cuts via2 [expr {$x2 - $x1 - 2 * [lieflip::rules::get m3_over_via2]}]]
    list [expr {[strap_height $low S] > [strap_height $normal S]}] [expr {$along < 200}]
} -result {1 1}

test procs-via-1.3 {a via2 band grown for its current is DRC clean} -body {
    drc_errors [lindex [switch_with_via_current via2 0.01 procs_via2_drc -current 2 \
        -straps {metal2 metal3}] 0]
} -result 0

# Power switch DRC sweep

test procs-drc-1.1 {NMOS switch of one finger is clean} -body {
    lassign [sample_switch procs_drc_n_one -width 5 -finger 5] name
    drc_errors $name
} -result 0

test procs-drc-1.2 {PMOS switch of one finger is clean} -body {
    lassign [sample_switch procs_drc_p_one -type pfet_g5v0d10v5 -width 5 -finger 5] name
    drc_errors $name
} -result 0

test procs-drc-1.3 {NMOS switch of three fingers is clean} -body {
    lassign [sample_switch procs_drc_n_odd -width 15 -finger 5] name
    drc_errors $name
} -result 0

test procs-drc-1.4 {PMOS switch of five fingers is clean} -body {
    lassign [sample_switch procs_drc_p_odd -type pfet_g5v0d10v5 -width 25 -finger 5] name
    drc_errors $name
} -result 0

test procs-drc-1.5 {NMOS switch of 0.42 um fingers is clean} -body {
    lassign [sample_switch procs_drc_n_narrow -width 1.26 -finger 0.42] name
    drc_errors $name
} -result 0

test procs-drc-1.6 {PMOS switch of 0.42 um fingers is clean} -body {
    lassign [sample_switch procs_drc_p_narrow -type pfet_g5v0d10v5 -width 1.26 -finger 0.42] name
    drc_errors $name
} -result 0

test procs-drc-1.7 {NMOS switch of fingers at finger_max is clean} -body {
    set finger [lieflip::finger_max]
    lassign [sample_switch procs_drc_n_wide -width [expr {2 * $finger}] -finger $finger] name
    drc_errors $name
} -result 0

test procs-drc-1.8 {PMOS switch of fingers at finger_max is clean} -body {
    set finger [lieflip::finger_max]
    lassign [sample_switch procs_drc_p_wide -type pfet_g5v0d10v5 -width $finger -finger $finger] name
    drc_errors $name
} -result 0

test procs-drc-1.9 {NMOS switch with 4 um gates is clean} -body {
    lassign [sample_switch procs_drc_n_long -length 4] name
    drc_errors $name
} -result 0

test procs-drc-1.10 {PMOS switch with 4 um gates is clean} -body {
    lassign [sample_switch procs_drc_p_long -type pfet_g5v0d10v5 -width 15 -length 4] name
    drc_errors $name
} -result 0

# Two fingers at 5 mA put 5 mA in each column, which needs metal1 over 7 um wide.
test procs-drc-1.11 {NMOS switch with metal1 columns over 3 um wide is clean} -body {
    lassign [sample_switch procs_drc_n_heavy -current 5] name
    drc_errors $name
} -result 0

test procs-drc-1.12 {PMOS switch with metal1 columns over 3 um wide is clean} -body {
    lassign [sample_switch procs_drc_p_heavy -type pfet_g5v0d10v5 -width 20 -current 8] name
    drc_errors $name
} -result 0

test procs-drc-1.13 {NMOS switch with metal2 and metal3 straps is clean} -body {
    lassign [sample_switch procs_drc_n_m3 -width 20 -current 4 -straps {metal2 metal3}] name
    drc_errors $name
} -result 0

test procs-drc-1.14 {PMOS switch with metal2 and metal3 straps is clean} -body {
    lassign [sample_switch procs_drc_p_m3 -type pfet_g5v0d10v5 -width 80 -finger 10 -current 2 \
        -straps {metal2 metal3}] name
    drc_errors $name
} -result 0

test procs-drc-1.15 {NMOS switch with metal2 and metal3 straps at 1 mA is clean} -body {
    lassign [sample_switch procs_drc_n_m3_light -straps {metal2 metal3}] name
    drc_errors $name
} -result 0

test procs-drc-1.16 {PMOS switch with metal2 and metal3 straps at 0.5 mA is clean} -body {
    lassign [sample_switch procs_drc_p_m3_light -type pfet_g5v0d10v5 -current 0.5 \
        -straps {metal2 metal3}] name
    drc_errors $name
} -result 0

# At 12 mA these sources and drains span an odd number of grid steps, which puts the
# gate edges half a step off the grid.
test procs-drc-1.17 {NMOS switch of one finger with 0.505 um gates at 12 mA is clean} -body {
    lassign [sample_switch procs_drc_n_half_grid -width 5 -length 0.505 -current 12] name
    drc_errors $name
} -result 0

test procs-drc-1.18 {NMOS switch of two fingers with 3.335 um gates at 12 mA is clean} -body {
    lassign [sample_switch procs_drc_n_half_grid_long -length 3.335 -current 12] name
    drc_errors $name
} -result 0

# Ring DRC sweep

test procs-drc-2.1 {small p-tap ring is clean} -body {
    lassign [lieflip::ptap_ring -box {0 0 1 1} -name procs_drc_ring_p_small] name
    drc_errors $name
} -result 0

test procs-drc-2.2 {large p-tap ring is clean} -body {
    lassign [lieflip::ptap_ring -box {-10 -5 60.37 41.005} -name procs_drc_ring_p_large] name
    drc_errors $name
} -result 0

test procs-drc-2.3 {small n-well ring is clean} -body {
    lassign [lieflip::nwell_ring -box {0 0 1 1} -name procs_drc_ring_n_small] name
    drc_errors $name
} -result 0

test procs-drc-2.4 {large n-well ring is clean} -body {
    lassign [lieflip::nwell_ring -box {-10 -5 60.37 41.005} -name procs_drc_ring_n_large] name
    drc_errors $name
} -result 0

test procs-drc-2.5 {open n-well ring with a well hole under hvnwell.8 is refused} -body {
    refused lieflip::nwell_ring -box {0 0 1.995 3} -fill 0 -name procs_drc_ring_n_small_open
} -returnCodes error -match glob -result {*hole of 1.995 um, below the 2 um well spacing of hvnwell.8*}

test procs-drc-2.5a {open n-well rings around small boxes are refused} -body {
    lmap box {{0 0 1 1} {0 0 1.3 1.3} {0 0 0.5 3} {0 0 3.7 0.36}} {
        catch {lieflip::nwell_ring -box $box -fill 0} message
        string match {*below the 2 um well spacing of hvnwell.8*} $message
    }
} -result {1 1 1 1}

test procs-drc-2.6 {open n-well ring with a well hole at hvnwell.8 is clean} -body {
    lassign [lieflip::nwell_ring -box {0 0 2 2} -fill 0 -name procs_drc_ring_n_narrow_open] name
    drc_errors $name
} -result 0

test procs-drc-2.7 {large open n-well ring is clean} -body {
    lassign [lieflip::nwell_ring -box {-10 -5 60.37 41.005} -fill 0 \
        -name procs_drc_ring_n_large_open] name
    drc_errors $name
} -result 0

# Power switch junctions

# junction sizes of a 10 um NMOS switch of two 5 um fingers, with any option replaced
proc sample_junctions {args} {
    return [lieflip::switch_junctions -type nfet_g5v0d10v5 -width 10 -finger 5 -length 0.5 \
        -current 1 {*}$args]
}

# extract a drawn cell in a scratch folder and return its netlist
proc extracted_netlist {cell} {
    set work [makeDirectory junctions_$cell]
    load $cell -silent
    extract path $work
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh infinite
    ext2spice -p $work -o [file join $work $cell.spice]
    set channel [open [file join $work $cell.spice]]
    set netlist [read $channel]
    close $channel
    removeDirectory junctions_$cell
    return $netlist
}

# junction area and perimeter of the nets D and S, summed over a netlist's devices
#
# Magic writes a device's drain and source in either order, so the ad of one device
# can belong to net S. Summing the ad column alone gives neither net's total.
proc net_totals {netlist} {
    set totals [dict create D {0.0 0.0} S {0.0 0.0}]
    foreach line [split $netlist \n] {
        if {![regexp {^X\S+ (\S+) \S+ (\S+) \S+ sky130_fd_pr__\S+ (.*)$} $line -> drain source values]} {
            continue
        }
        set values [string map {= " "} $values]
        foreach net [list $drain $source] side {d s} {
            lassign [dict get $totals $net] area perimeter
            dict set totals $net [list [expr {$area + [dict get $values a$side]}] \
                [expr {$perimeter + [dict get $values p$side]}]]
        }
    }
    return $totals
}

# compare the finger count times each size with the totals of D and S
#
# Each size is rounded to 1e-4, so the totals may differ by half of that per finger.
proc junctions_against {sizes totals} {
    set fingers [dict get $sizes fingers]
    set tolerance [expr {$fingers * 0.5e-4 + 1e-6}]
    set mismatches {}
    foreach {net keys} {D {ad pd} S {as ps}} {
        foreach key $keys total [dict get $totals $net] {
            set drawn [expr {$fingers * [dict get $sizes $key]}]
            if {abs($drawn - $total) > $tolerance} {
                lappend mismatches "$fingers x $key is [format %.4f $drawn], $net has [format %.4f $total]"
            }
        }
    }
    if {[llength $mismatches]} {
        return [join $mismatches {; }]
    }
    return match
}

# draw a switch, extract it and compare its nets with switch_junctions
proc junctions_of_drawn {name args} {
    lieflip::power_switch {*}$args -name $name
    return [junctions_against [lieflip::switch_junctions {*}$args] \
        [net_totals [extracted_netlist $name]]]
}

# The totals are those of nets D and S in the extracted netlist of switch_n_test.
test procs-junctions-1.1 {the 8-finger NMOS test switch gives its extracted totals} -body {
    junctions_against [sample_junctions -width 40 -current 3] {D {16 46.4} S {17.45 56.98}}
} -result match

test procs-junctions-1.2 {the 8-finger NMOS test switch gives its sizes per finger} -body {
    sample_junctions -width 40 -current 3
} -result {fingers 8 ad 2.0 as 2.1813 pd 5.8 ps 7.1225}

test procs-junctions-1.3 {the 8-finger NMOS test switch matches its own extraction} -body {
    junctions_of_drawn procs_junctions_n_test -type nfet_g5v0d10v5 -width 40 -finger 5 \
        -length 0.5 -current 3
} -result match

# The totals are those of nets D and S in the extracted netlist of switch_p_test.
test procs-junctions-1.4 {the 8-finger PMOS test switch gives its extracted totals} -body {
    junctions_against [sample_junctions -type pfet_g5v0d10v5 -width 80 -finger 10 -current 2 \
        -straps {metal2 metal3}] {D {16.4 83.28} S {19.3 103.86}}
} -result match

# With an odd count the source and the drain each hold one end column.
test procs-junctions-1.5 {an odd finger count shares the end columns between source and drain} -body {
    sample_junctions -width 25
} -result {fingers 5 ad 0.845 as 0.845 pd 6.338 ps 6.338}

test procs-junctions-1.6 {an NMOS of five fingers matches its extraction} -body {
    junctions_of_drawn procs_junctions_n_odd -type nfet_g5v0d10v5 -width 25 -finger 5 \
        -length 0.5 -current 1
} -result match

test procs-junctions-1.7 {a PMOS of three fingers matches its extraction} -body {
    junctions_of_drawn procs_junctions_p_odd -type pfet_g5v0d10v5 -width 15 -finger 5 \
        -length 0.5 -current 1
} -result match

test procs-junctions-1.8 {a switch of one finger matches its extraction} -body {
    junctions_of_drawn procs_junctions_n_one -type nfet_g5v0d10v5 -width 5 -finger 5 \
        -length 0.5 -current 1
} -result match

# At 5 mA over 80 fingers the columns are at their narrowest, and the end columns are
# then 0.005 um wider than the inner ones.
test procs-junctions-1.9 {the bridge's flip switch gives its sizes per finger} -body {
    sample_junctions -width 2000 -finger 25 -current 5
} -result {fingers 80 ad 3.5 as 3.5906 pd 25.28 ps 25.9122}

test procs-junctions-1.10 {the bridge's flip switch matches its extraction} -body {
    junctions_of_drawn procs_junctions_flip -type nfet_g5v0d10v5 -width 2000 -finger 25 \
        -length 0.5 -current 5
} -result match

test procs-junctions-1.11 {junction sizes draw no cell} -body {
    set before [cellname list allcells]
    sample_junctions -name procs_junctions_none
    expr {[cellname list allcells] eq $before}
} -result 1

# Power switch junction refusals

test procs-junctions-2.1 {gate length below hvpoly.13 is refused} -body {
    refused sample_junctions -length 0.495
} -returnCodes error -result {lieflip::switch_junctions: gate length 0.495 um is below the 0.5 um of hvpoly.13}

test procs-junctions-2.2 {off-grid finger width is refused} -body {
    refused sample_junctions -finger 5.0025
} -returnCodes error -match glob -result {*finger width 5.0025 um is off the 0.005 um grid*}

test procs-junctions-2.3 {finger width past finger_max is refused} -body {
    set finger [format %.3f [expr {[lieflip::finger_max] + 0.005}]]
    refused sample_junctions -width $finger -finger $finger
} -returnCodes error -match glob -result {*finger width 27.705 um is above 27.7 um*LU.2*}

test procs-junctions-2.4 {total width that is not a whole number of fingers is refused} -body {
    refused sample_junctions -width 12
} -returnCodes error -match glob -result {*total width 12 um is not a whole number of 5 um fingers*}

test procs-junctions-2.5 {zero rated current is refused} -body {
    refused sample_junctions -current 0
} -returnCodes error -match glob -result {*rated current must be a positive number in mA, not "0"*}

test procs-junctions-2.6 {metal1 straps are refused} -body {
    refused sample_junctions -straps metal1
} -returnCodes error -match glob -result {*straps must be metal2 or {metal2 metal3}, not "metal1"*}

test procs-junctions-2.7 {unknown device type is refused} -body {
    refused sample_junctions -type nfet_thick
} -returnCodes error -match glob -result {*device type nfet_thick is not one of nfet_g5v0d10v5, pfet_g5v0d10v5*}

test procs-junctions-2.8 {unknown option is refused} -body {
    refused sample_junctions -fingers 2
} -returnCodes error -match glob -result {*unknown option -fingers*}

test procs-junctions-2.9 {missing required option is refused} -body {
    refused lieflip::switch_junctions -type nfet_g5v0d10v5 -width 10 -finger 5 -length 0.5
} -returnCodes error -match glob -result {*option -current is required*}

test procs-junctions-2.10 {odd option count is refused} -body {
    refused sample_junctions -name
} -returnCodes error -match glob -result {*options come in -name value pairs*}

test procs-junctions-2.11 {wrong kit is refused} -body {
    refused sample_junctions -kit nokit
} -returnCodes error -match glob -result {*kit nokit is not supported*}

# Junction properties of drawn cells

# junction properties of a drawn cell in the order of switch_junctions
proc recorded_junctions {cell} {
    load $cell -silent
    set recorded [dict create fingers [property lieflip_fingers]]
    foreach key {ad as pd ps} {
        dict set recorded $key [property lieflip_$key]
    }
    return $recorded
}

test procs-junctions-3.1 {a drawn switch records the sizes of switch_junctions} -body {
    set options {-type pfet_g5v0d10v5 -width 25 -finger 5 -length 0.5 -current 1}
    lieflip::power_switch {*}$options -name procs_junctions_recorded
    set recorded [recorded_junctions procs_junctions_recorded]
    set expected [lieflip::switch_junctions {*}$options]
    expr {$recorded eq $expected ? "match" : "recorded $recorded, switch_junctions $expected"}
} -result match

# A diode differs from a switch only in its gate wiring, so its diffusion is the same.
test procs-junctions-3.2 {a drawn diode records the sizes of the same switch} -body {
    lieflip::diode_mos -type nfet_g5v0d10v5 -width 20 -fingers 4 -length 0.5 -current 0.6 \
        -name procs_junctions_diode
    set recorded [recorded_junctions procs_junctions_diode]
    set expected [sample_junctions -width 20 -current 0.6]
    expr {$recorded eq $expected ? "match" : "recorded $recorded, switch_junctions $expected"}
} -result match

cleanupTests
