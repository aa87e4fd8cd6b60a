* Gates of the stress scan cases

.SUBCKT inv a y vdd vss w=1
XP y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={2 * w} L=0.5
XN y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w = {w}
+ l=0.5
.Ends inv

* two inverters, with the ports split over two lines
.subckt buffer in out
+ vdd vss params: w=1
X1 in n1 vdd vss inv w={w} ; first stage
X2 n1 out vdd vss inv
.ends buffer

.subckt nand2 a b y vdd vss
XPA y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
XPB y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
XNA y a m vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
XNB m b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1
.ends nand2
