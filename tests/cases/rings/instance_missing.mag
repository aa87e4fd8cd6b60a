magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< mvpsubdiff >>
rect 232 32 1368 114
rect 232 686 1368 768
rect 232 114 314 686
rect 1286 114 1368 686
use absent_device  device
timestamp 1700000000
transform 1 0 600 0 1 300
box 0 -60 400 260
<< end >>
