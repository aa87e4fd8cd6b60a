# p-tap ring with nothing inside

lassign [lieflip::ptap_ring -box {2 1 6 3}] ring

lieflip::new_cell ring_only
lieflip::place $ring ring 0 0
