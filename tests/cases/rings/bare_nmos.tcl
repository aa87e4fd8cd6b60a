# NMOS without a ring

lieflip::new_cell bare_nmos
lieflip::paint_um mvndiff 3 1.5 5 2.5
lieflip::paint_um poly 3.75 1.2 4.25 2.8
