# NMOS in a p-tap ring

lassign [lieflip::ptap_ring -box {2 1 6 3}] ring

lieflip::new_cell ringed_nmos
lieflip::paint_um mvndiff 3 1.5 5 2.5
lieflip::paint_um poly 3.75 1.2 4.25 2.8
lieflip::place $ring ring 0 0
