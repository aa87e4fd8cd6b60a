# PMOS mirror test instance

lassign [lieflip::mirror -type pfet_g5v0d10v5 -width 4 -length 1 -ratio 4] mirror ports
set ring_ports [lieflip::place_in_ring $mirror n mirror_test]

# label the ports
foreach name {IN OUT S} {
    lieflip::pin $name [dict get $ports $name]
}
lieflip::pin B [dict get $ring_ports VNW]
