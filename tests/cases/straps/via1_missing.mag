magic
tech sky130A
magscale 1 2
timestamp 1797789542
<< metal1 >>
rect 100 0 300 1500
rect 600 300 800 1800
rect 1100 0 1300 1500
<< via1 >>
rect 130 20 270 72
rect 630 1620 770 1672
<< metal2 >>
rect 0 0 1400 200
rect 0 1600 1400 1800
<< labels >>
rlabel metal2 0 0 1400 200 0 S
rlabel metal2 0 1600 1400 1800 0 D
<< properties >>
string lieflip_fingers 2
string lieflip_proc power_switch
string lieflip_rated_current_ma 0.29
string lieflip_straps metal2
<< end >>
