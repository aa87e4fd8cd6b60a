magic
tech sky130A
magscale 1 2
timestamp 1700000000
use well_junction  well_junction_0
timestamp 1700000000
transform 0 1 1000 -1 0 0
box -602 -602 2896 2786
<< end >>
