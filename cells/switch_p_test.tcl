# PMOS power switch test instance

lassign [lieflip::power_switch -type pfet_g5v0d10v5 -width 80 -finger 10 -length 0.5 \
    -current 2 -straps {metal2 metal3}] switch ports
set bbox [lieflip::cell_bbox $switch]
lassign [lieflip::nwell_ring -box $bbox] ring ring_ports

# place the switch inside its ring
lieflip::new_cell switch_p_test
lieflip::place $switch switch 0 0
lieflip::place $ring ring 0 0

# join the body tie to the ring
lassign [dict get $ports B] layer x1 y1 x2 y2
set ring_x [expr {[lindex $bbox 2] + 0.33 + 0.205}]
lieflip::paint_um metal1 $x1 [expr {($y1 + $y2) / 2 - 0.5}] [expr {$ring_x + 0.165}] \
    [expr {($y1 + $y2) / 2 + 0.5}]

# label the ports
foreach name {D G S} {
    lieflip::pin $name [dict get $ports $name]
}
lieflip::pin B [dict get $ring_ports VNW]
