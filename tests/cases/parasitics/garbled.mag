magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< dnwell >>
rect -602 -602 2896 27.86
<< end >>
