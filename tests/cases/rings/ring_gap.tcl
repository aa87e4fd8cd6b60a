# NMOS in a p-tap ring with a gap in its top side

lieflip::new_cell ring_gap
lieflip::paint_um mvndiff 3 1.5 5 2.5
lieflip::paint_um poly 3.75 1.2 4.25 2.8

# paint the four sides, the top one in two pieces
lieflip::paint_um mvpsd 1.16 0.16 6.84 0.57
lieflip::paint_um mvpsd 1.16 3.43 3.8 3.84
lieflip::paint_um mvpsd 4.1 3.43 6.84 3.84
lieflip::paint_um mvpsd 1.16 0.16 1.57 3.84
lieflip::paint_um mvpsd 6.43 0.16 6.84 3.84
