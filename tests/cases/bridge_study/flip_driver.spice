* Driver case of the width copies
.subckt flip_driver G S BOOT
XCB BOOT S sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=20
XCBIAS BOOT G sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=2
.ends
