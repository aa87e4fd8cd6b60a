magic
tech sky130A
magscale 1 2
timestamp 1797789542
<< checkpaint >>
rect -630 -630 2630 1880
use metal2_at_limit  switch
timestamp 1797789542
transform 1 0 0 0 1 0
box 0 0 2000 1250
<< end >>
