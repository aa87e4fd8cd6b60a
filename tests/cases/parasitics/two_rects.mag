magic
tech sky130A
magscale 1 2
timestamp 1700000000
<< dnwell >>
rect -602 -602 2896 1000
rect -602 1000 1000 2786
<< end >>
