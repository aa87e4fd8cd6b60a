# Bare n-well ring test instance

lassign [lieflip::nwell_ring -box {0 0 4 3}] ring ports

lieflip::new_cell ring_n_test
lieflip::place $ring ring 0 0
lieflip::pin VNW [dict get $ports VNW]
