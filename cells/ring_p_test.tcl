# NMOS in a p-tap ring test instance

lassign [lieflip::mirror -type nfet_g5v0d10v5 -width 1 -length 0.5 -ratio 1] mirror ports
set ring_ports [lieflip::place_in_ring $mirror p ring_p_test]

# label the ports, the body only on the ring
foreach name {IN OUT S} {
    lieflip::pin $name [dict get $ports $name]
}
lieflip::pin VSUB [dict get $ring_ports VSUB]
