magic
tech nokit
magscale 1 2
timestamp 1700000000
<< mvndiff >>
rect 600 300 750 500
rect 850 300 1000 500
<< mvnmos >>
rect 750 300 850 500
<< poly >>
rect 750 240 850 300
rect 750 500 850 560
<< end >>
