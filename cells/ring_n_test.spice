* Bare n-well ring test instance
.subckt ring_n_test VNW
.ends
