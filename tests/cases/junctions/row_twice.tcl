# Case: two row calls in one script

lassign [lieflip::mirror -type nfet_g5v0d10v5 -width 2 -length 0.5 -ratio 1] mirror ports
lassign [lieflip::matched_pair -type nfet_g5v0d10v5 -width 4 -length 0.5 -fingers 4] pair ports
