# Diode-connected NMOS and PMOS test instance

lassign [lieflip::diode_mos -type nfet_g5v0d10v5 -width 20 -fingers 4 -length 0.5 \
    -current 0.6] nmos nmos_ports
lassign [lieflip::diode_mos -type pfet_g5v0d10v5 -width 60 -fingers 6 -length 0.5 \
    -current 0.6] pmos pmos_ports

# place each device in its own ring, the PMOS to the right with 1 um between the rings
set nmos_ring [lieflip::place_in_ring $nmos p diode_test]
set nmos_right [lindex [lieflip::cell_bbox diode_test] 2]
set pmos_left [lindex [lieflip::cell_bbox $pmos] 0]
set reach [expr {[lieflip::ring_clearance_min n] + 0.41 + [lieflip::rules::get mv_nwell_over_ntap]}]
set offset [list [lieflip::to_grid [expr {$nmos_right + 1.0 + $reach - $pmos_left}]] 0]
set pmos_ring [lieflip::place_in_ring $pmos n diode_test $offset]
set pmos_ports [lieflip::shift_ports $pmos_ports $offset]
load diode_test -silent

# join each body tie to the right side of its ring
foreach ports [list $nmos_ports $pmos_ports] ring [list [dict get $nmos_ring VSUB] [dict get $pmos_ring VNW]] {
    lassign [dict get $ports B] layer x1 y1 x2 y2
    set middle [expr {($y1 + $y2) / 2.0}]
    lieflip::paint_um metal1 $x1 [expr {$middle - 0.5}] [lindex $ring 3] [expr {$middle + 0.5}]
}

# label the ports
lieflip::pin DN [dict get $nmos_ports D]
lieflip::pin SN [dict get $nmos_ports S]
lieflip::pin VSUB [dict get $nmos_ring VSUB]
lieflip::pin DP [dict get $pmos_ports D]
lieflip::pin SP [dict get $pmos_ports S]
lieflip::pin VNW [dict get $pmos_ring VNW]
