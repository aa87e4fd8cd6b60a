magic
tech sky130A
magscale 1 2
timestamp 1797789542
<< metal1 >>
rect 200 20 440 1000
rect 1560 250 1800 1230
<< via1 >>
rect 230 50 410 150
rect 1590 1100 1770 1200
<< metal2 >>
rect 0 0 2000 200
rect 0 1050 2000 1250
<< labels >>
rlabel metal2 0 0 2000 200 0 S
rlabel metal2 0 1050 2000 1250 0 D
<< properties >>
string lieflip_fingers 1
string lieflip_proc diode_mos
string lieflip_rated_current_ma 0.65
string lieflip_straps metal2
<< end >>
