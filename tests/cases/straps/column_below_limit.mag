magic
tech sky130A
magscale 1 2
timestamp 1797789542
<< metal1 >>
rect 100 40 500 1500
rect 1300 560 1699 2040
rect 2500 40 2900 1500
<< via1 >>
rect 130 100 470 400
rect 1330 1680 1669 1980
rect 2530 100 2870 400
<< metal2 >>
rect 0 0 3000 480
rect 0 1600 3000 2080
<< labels >>
rlabel metal2 0 0 3000 480 0 S
rlabel metal2 0 1600 3000 2080 0 D
<< properties >>
string lieflip_fingers 2
string lieflip_proc power_switch
string lieflip_rated_current_ma 1.3
string lieflip_straps metal2
<< end >>
