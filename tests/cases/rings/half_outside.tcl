# NMOS across the right side of its p-tap ring

lassign [lieflip::ptap_ring -box {2 1 6 3}] ring

lieflip::new_cell half_outside
lieflip::paint_um mvndiff 5 1.5 8 2.5
lieflip::paint_um poly 6.2 1.2 7.2 2.8
lieflip::place $ring ring 0 0
