# Bare p-tap ring test instance

lassign [lieflip::ptap_ring -box {0 0 4 3}] ring ports

lieflip::new_cell ring_p_test
lieflip::place $ring ring 0 0
lieflip::pin VSUB [dict get $ports VSUB]
