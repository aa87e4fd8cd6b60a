# Case: NMOS mirror 1:1 of 2 um units

lassign [lieflip::mirror -type nfet_g5v0d10v5 -width 2 -length 0.5 -ratio 1 \
    -name row_case_mirror] mirror ports
set ring_ports [lieflip::place_in_ring $mirror p row_case]
