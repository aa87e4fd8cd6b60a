magic
tech sky130A
magscale 1 2
timestamp 1797789542
<< metal1 >>
rect 100 20 800 1100
rect 1200 250 1900 1330
<< via1 >>
rect 130 50 770 110
rect 1230 1260 1870 1320
<< metal2 >>
rect 0 0 2000 200
rect 0 1150 2000 1350
<< via2 >>
rect 0 120 375 196
rect 0 1154 2000 1230
<< metal3 >>
rect 0 0 2000 200
rect 0 1150 2000 1350
<< labels >>
rlabel metal3 0 0 2000 200 0 S
rlabel metal3 0 1150 2000 1350 0 D
<< properties >>
string lieflip_fingers 1
string lieflip_proc power_switch
string lieflip_rated_current_ma 2.15
string lieflip_straps metal2 metal3
<< end >>
