# NMOS between two body-tie rows joined on one side

lieflip::new_cell tie_rows
lieflip::paint_um mvndiff 3 1.5 5 2.5
lieflip::paint_um poly 3.75 1.2 4.25 2.8

# paint the rows and join them on the right
lieflip::paint_um mvpsd 1.16 0.16 6.84 0.57
lieflip::paint_um mvpsd 1.16 3.43 6.84 3.84
lieflip::paint_um mvpsd 6.43 0.16 6.84 3.84
lieflip::paint_um mvpsc 1.4 0.28 1.57 0.45
lieflip::paint_um mvpsc 1.4 3.55 1.57 3.72
