# SKY130 rule table for the thick-oxide procs

namespace eval lieflip::rules {
    variable kit sky130A
    variable grid 0.005
    variable table [dict create]

    # record one rule value in um (or um2 for an area)
    proc rule {key value name} {
        variable table
        dict set table $key [list $value $name]
    }

    # thick-oxide devices
    rule gate_length_min        0.50  hvpoly.13
    rule channel_width_min      0.42  difftap.2
    rule mv_diff_width_min      0.29  hvdifftap.14
    rule mv_diff_space          0.30  hvdifftap.15a
    rule mv_ndiff_to_ptap       0.37  hvdifftap.15b
    rule mv_nwell_over_pdiff    0.33  hvdifftap.17
    rule mv_ndiff_to_nwell      0.43  hvdifftap.18
    rule mv_nwell_over_ntap     0.33  hvdifftap.19
    rule mv_ptap_to_nwell       0.43  hvdifftap.20
    rule hvi_width_min          0.60  hvi.1
    rule hvi_space              0.70  hvi.2a
    rule hv_nwell_space         2.00  hvnwell.8

    # diffusion, tap and well
    rule difftap_space          0.27  difftap.3
    rule nwell_width_min        0.84  nwell.1
    rule nwell_space            1.27  nwell.2a
    rule latchup_tap_distance  15.00  LU.2

    # poly
    rule poly_width_min         0.15  poly.1a
    rule poly_space             0.21  poly.2
    rule poly_to_diff           0.075 poly.4
    rule poly_to_tap            0.055 poly.5
    rule diff_past_gate         0.25  poly.7
    rule poly_endcap            0.13  poly.8

    # licon
    rule licon_size             0.17  licon.1
    rule licon_space            0.17  licon.2
    rule diff_over_licon        0.04  licon.5a
    rule diff_over_licon_end    0.06  licon.5c
    rule tap_over_licon_end     0.12  licon.7
    rule poly_over_licon        0.05  licon.8
    rule poly_over_licon_end    0.08  licon.8a
    rule polylicon_to_psdm      0.11  licon.9
    rule licon_to_gate          0.055 licon.11
    rule polylicon_to_diff      0.19  licon.14
    rule npc_over_polylicon     0.10  licon.15

    # local interconnect
    rule li_width_min           0.17  li.1
    rule li_space               0.17  li.3
    rule li_over_licon_end      0.08  li.5
    rule li_area_min            0.0561 li.6

    # mcon and metal1
    rule mcon_size              0.17  ct.1
    rule mcon_space             0.19  ct.2
    rule m1_width_min           0.14  m1.1
    rule m1_space               0.14  m1.2
    rule m1_space_wide          0.28  m1.3b
    rule wide_metal_width       3.00  m1.3b
    rule m1_over_mcon           0.03  m1.4
    rule m1_over_mcon_end       0.06  m1.5
    rule m1_area_min            0.083 m1.6

    # via1 and metal2
    rule via1_size              0.15  via.1a
    rule via1_space             0.17  via.2
    rule m1_over_via1           0.055 via.4a
    rule m1_over_via1_end       0.085 via.5a
    rule m2_width_min           0.14  m2.1
    rule m2_space               0.14  m2.2
    rule m2_over_via1           0.055 m2.4
    rule m2_over_via1_end       0.085 m2.5
    rule m2_area_min            0.0676 m2.6

    # via2 and metal3
    rule via2_size              0.20  via2.1a
    rule via2_space             0.20  via2.2
    rule m2_over_via2           0.04  via2.4
    rule m2_over_via2_end       0.085 via2.5
    rule m3_width_min           0.30  m3.1
    rule m3_space               0.30  m3.2
    rule m3_over_via2           0.065 m3.4
    rule m3_area_min            0.24  m3.6
}

# current density of each routing layer in mA per um of width
#
# The SKY130 rule manual gives no electromigration rules. These are the estimates
# that the open_pdks maintainer gave on the open-source silicon forum (2022), and li1
# carries no current beyond contact landing.
namespace eval lieflip::rules {
    variable current_density [dict create \
        metal1 0.65 metal2 0.65 metal3 1.5 metal4 1.5 metal5 2.3]
}

# average current of one via cut in mA
#
# These are the DCCURRENTDENSITY AVERAGE figures of the kit's technology LEF for
# sky130_fd_sc_hd (Iavg_max at Tj = 90 C), taken as given. The metal figures above are
# about a quarter of that LEF's, so the vias have less margin than the straps.
namespace eval lieflip::rules {
    variable via_current [dict create mcon 0.36 via1 0.29 via2 0.48 via3 0.48 via4 2.49]
    variable cut_rules [dict create \
        via1 {via1_size via1_space m1_over_via1} \
        via2 {via2_size via2_space m2_over_via2}]
}

# value of one rule
proc lieflip::rules::get {key} {
    variable table
    if {![dict exists $table $key]} {
        error "lieflip: no rule called $key in the rule table"
    }
    return [lindex [dict get $table $key] 0]
}

# kit rule name behind a key
proc lieflip::rules::name {key} {
    variable table
    return [lindex [dict get $table $key] 1]
}

# current density of a metal layer
proc lieflip::rules::density {layer} {
    variable current_density
    if {![dict exists $current_density $layer]} {
        error "lieflip: layer $layer carries no rated current"
    }
    return [dict get $current_density $layer]
}

# current of one cut of a via layer
proc lieflip::rules::via_current {layer} {
    variable via_current
    if {![dict exists $via_current $layer]} {
        error "lieflip: via layer $layer has no rated current"
    }
    return [dict get $via_current $layer]
}

# number of cuts that Magic places across a contact area of one length in um
#
# Magic insets the cuts by the enclosure and spaces them at the via rules. The cuts
# in the GDS that Magic wrote matched this count for via1 and via2 at every width
# and offset tried.
proc lieflip::rules::cuts {layer length} {
    variable cut_rules
    if {![dict exists $cut_rules $layer]} {
        error "lieflip: no cut rules for $layer"
    }
    lassign [lmap key [dict get $cut_rules $layer] {lieflip::rules::get $key}] size space enclosure
    return [expr {max(0, int(floor(($length - 2 * $enclosure + $space) / ($size + $space) + 1e-6)))}]
}

# shortest contact area that holds a number of cuts in a row
proc lieflip::rules::cut_length {layer count} {
    variable cut_rules
    lassign [lmap key [dict get $cut_rules $layer] {lieflip::rules::get $key}] size space enclosure
    return [expr {$count * ($size + $space) - $space + 2 * $enclosure}]
}
