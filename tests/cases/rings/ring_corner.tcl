# NMOS in a p-tap ring whose sides meet only at corners

lieflip::new_cell ring_corner
lieflip::paint_um mvndiff 3 1.5 5 2.5
lieflip::paint_um poly 3.75 1.2 4.25 2.8

# paint the four sides, each ending where the next one begins
lieflip::paint_um mvpsd 1.57 0.16 6.43 0.57
lieflip::paint_um mvpsd 1.57 3.43 6.43 3.84
lieflip::paint_um mvpsd 1.16 0.57 1.57 3.43
lieflip::paint_um mvpsd 6.43 0.57 6.84 3.43
