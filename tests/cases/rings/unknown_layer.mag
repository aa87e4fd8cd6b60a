magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< mvpsubdif >>
rect 232 32 1368 114
rect 232 686 1368 768
rect 232 114 314 686
rect 1286 114 1368 686
<< mvndiff >>
rect 600 300 750 500
rect 850 300 1000 500
<< mvnmos >>
rect 750 300 850 500
<< poly >>
rect 750 240 850 300
rect 750 500 850 560
<< end >>
