# PMOS in an n-well ring and NMOS beside it, both in a p-tap ring

lassign [lieflip::nwell_ring -box {2 1 6 3}] inner
lassign [lieflip::ptap_ring -box {0 -1 14 5}] outer

lieflip::new_cell nested
lieflip::paint_um mvpdiff 3 1.5 5 2.5
lieflip::paint_um poly 3.75 1.2 4.25 2.8
lieflip::place $inner inner 0 0

lieflip::paint_um mvndiff 10 1.5 12 2.5
lieflip::paint_um poly 10.75 1.2 11.25 2.8
lieflip::place $outer outer 0 0
