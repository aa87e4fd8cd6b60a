magic
tech sky130A
magscale 1 2
timestamp 1700000000
use well_junction  well_junction_0
timestamp 1700000000
transform 1 0 0 0 1 0
box -602 -602 2896 2786
use well_junction  well_junction_1
timestamp 1700000000
transform 1 0 4000 0 1 0
box -602 -602 2896 2786
<< end >>
