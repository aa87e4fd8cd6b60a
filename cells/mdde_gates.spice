* MDDE logic gates
.subckt mdde_inv A Y VDD VSS
XP Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=2 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XN Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=2 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
.ends
.subckt mdde_nand2 A B Y VDD VSS
XPA Y A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPB Y B VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XNA Y A M VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XNB M B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
.ends
.subckt mdde_nor2 A B Y VDD VSS
XPA M A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XPB Y B M VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XNA Y A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XNB Y B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
.ends
.subckt mdde_schmitt A Y VDD VSS
XP1 PM A VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XP2 Y A PM VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=4 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XP3 PM Y VSS VDD sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XN1 NM A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XN2 Y A NM VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
XN3 NM Y VDD VSS sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=1 ad=0.1197 as=0.1197 pd=1.41 ps=1.41
.ends
* set-reset latches with the feedback input on its own pin
*
* The element ties FB to the output that feeds it. The loop testbench drives FB
* alone to open the loop.
.subckt mdde_latch_nor S R ON OFF FB VDD VSS
XL1 S FB OFF VDD VSS mdde_nor2
XL2 R OFF ON VDD VSS mdde_nor2
.ends
.subckt mdde_latch_nand SB RB ON OFF FB VDD VSS
XL1 SB FB ON VDD VSS mdde_nand2
XL2 RB ON OFF VDD VSS mdde_nand2
.ends
