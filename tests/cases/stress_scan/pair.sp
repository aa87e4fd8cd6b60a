* Stress scan case of two devices, one with its source on ground
XA da ga sa 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XB db gb 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
.end
