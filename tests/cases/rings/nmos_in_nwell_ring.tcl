# NMOS in an n-well ring only

lassign [lieflip::nwell_ring -box {2 1 6 3}] ring

lieflip::new_cell nmos_in_nwell_ring
lieflip::paint_um mvndiff 3 1.5 5 2.5
lieflip::paint_um poly 3.75 1.2 4.25 2.8
lieflip::place $ring ring 0 0
