# NMOS in a subcell, ringed in the parent

lieflip::new_cell subcell_device
lieflip::paint_um mvndiff 0 0 2 1
lieflip::paint_um poly 0.75 -0.3 1.25 1.3

lieflip::new_cell subcell_ringed
lieflip::place subcell_device device 3 1.5

# paint the ring's four sides
lieflip::paint_um mvpsd 1.16 0.16 6.84 0.57
lieflip::paint_um mvpsd 1.16 3.43 6.84 3.84
lieflip::paint_um mvpsd 1.16 0.16 1.57 3.84
lieflip::paint_um mvpsd 6.43 0.16 6.84 3.84
