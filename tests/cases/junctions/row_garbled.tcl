# Case: a row call with a unit on its width

lassign [lieflip::mirror -type nfet_g5v0d10v5 -width 2u -length 0.5 -ratio 1] mirror ports
