# PMOS in a p-tap ring only

lassign [lieflip::ptap_ring -box {2 1 6 3}] ring

lieflip::new_cell pmos_in_ptap_ring
lieflip::paint_um nwell 2.67 1.17 5.33 2.83
lieflip::paint_um mvpdiff 3 1.5 5 2.5
lieflip::paint_um poly 3.75 1.2 4.25 2.8
lieflip::place $ring ring 0 0
