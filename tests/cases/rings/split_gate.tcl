# NMOS whose poly lies in the parent and whose diffusion lies in a subcell

lieflip::new_cell split_gate_diffusion
lieflip::paint_um mvndiff 0 0 2 1

lieflip::new_cell split_gate
lieflip::place split_gate_diffusion diffusion 3 1.5
lieflip::paint_um poly 3.75 1.2 4.25 2.8
