# thick-oxide varactor in a p-tap ring

lassign [lieflip::ptap_ring -box {2 1 6 3}] ring

lieflip::new_cell varactor
lieflip::paint_um nwell 2.67 1.17 5.33 2.83
lieflip::paint_um mvvaractor 3.75 1.5 4.25 2.5
lieflip::place $ring ring 0 0
