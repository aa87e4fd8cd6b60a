magic
tech sky130A
timestamp 1797789542
<< metal1 >>
rect 100 10 220 500
rect 780 125 900 615
<< via1 >>
rect 115 25 205 75
rect 795 550 885 600
<< metal2 >>
rect 0 0 1000 100
rect 0 525 1000 625
<< labels >>
rlabel metal2 0 0 1000 100 0 S
rlabel metal2 0 525 1000 625 0 D
<< properties >>
string lieflip_fingers 1
string lieflip_proc power_switch
string lieflip_rated_current_ma 0.65
string lieflip_straps metal2
<< end >>
