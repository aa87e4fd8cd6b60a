# unringed NMOS drawn first, ringed NMOS second

lassign [lieflip::ptap_ring -box {2 1 6 3}] ring

lieflip::new_cell two_devices_first
lieflip::paint_um mvndiff 10 1.5 12 2.5
lieflip::paint_um poly 10.75 1.2 11.25 2.8

lieflip::paint_um mvndiff 3 1.5 5 2.5
lieflip::paint_um poly 3.75 1.2 4.25 2.8
lieflip::place $ring ring 0 0
