# NMOS matched pair test instance

lassign [lieflip::matched_pair -type nfet_g5v0d10v5 -width 8 -length 1 -fingers 4] pair ports
set ring_ports [lieflip::place_in_ring $pair p pair_test]

# label the ports
foreach name {DA DB GA GB S} {
    lieflip::pin $name [dict get $ports $name]
}
lieflip::pin B [dict get $ring_ports VSUB]
