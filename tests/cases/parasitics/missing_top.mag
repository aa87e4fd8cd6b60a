magic
tech sky130A
magscale 1 2
timestamp 1700000000
use absent_junction  absent_junction_0
timestamp 1700000000
transform 1 0 0 0 1 0
box -602 -602 2896 2786
<< end >>
