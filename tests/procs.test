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

cleanupTests
