# NMOS in a subcell without a ring

lieflip::new_cell subcell_device
lieflip::paint_um mvndiff 0 0 2 1
lieflip::paint_um poly 0.75 -0.3 1.25 1.3

lieflip::new_cell subcell_bare
lieflip::place subcell_device device 3 1.5
