# PMOS power switch test instance

lassign [lieflip::power_switch -type pfet_g5v0d10v5 -width 80 -finger 10 -length 0.5 \
    -current 2 -straps {metal2 metal3}] switch ports
set bbox [lieflip::cell_bbox $switch]
lassign [lieflip::nwell_ring -box $bbox] ring ring_ports

# place the switch inside its ring
lieflip::new_cell switch_p_test
lieflip::place $switch switch 0 0
lieflip::place $ring ring 0 0

# join the body tie to the right side of the ring
lassign [dict get $ports B] layer x1 y1 x2 y2
set ring_right [lindex [dict get $ring_ports VNW] 3]
set middle [expr {($y1 + $y2) / 2.0}]
lieflip::paint_um metal1 $x1 [expr {$middle - 0.5}] $ring_right [expr {$middle + 0.5}]

# label the ports
foreach name {D G S} {
    lieflip::pin $name [dict get $ports $name]
}
lieflip::pin B [dict get $ring_ports VNW]
