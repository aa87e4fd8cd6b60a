# Device rows, channel and cold-start junction test instance

lassign [lieflip::cold_junction -width 10 -length 0.5 -drain 10 -drain_net D -well_net W \
    -name block_test_junction] junction junction_stubs
lassign [lieflip::device_row -type nfet_g5v0d10v5 -name block_test_n -devices {
    {name XN w 0.42 l 2 d Y g A s VSS}
    {name XNA w 0.42 l 1 d Z g A s M}
    {name XNB w 0.42 l 1 d M g B s VSS}
}] nmos nmos_stubs
lassign [lieflip::device_row -type pfet_g5v0d10v5 -name block_test_p -stubs metal3 -devices {
    {name XP w 0.42 l 2 d Y g A s VDD}
    {name XPA w 0.42 l 1 d Z g A s VDD}
    {name XPB w 0.42 l 1 d Z g B s VDD}
}] pmos pmos_stubs

# join the rows through the channel
lieflip::block -name block_test -ports {A B Y Z VDD VSS D W} \
    -bottom [list \
        [dict create kind none members [list [list $junction $junction_stubs]]] \
        [dict create kind p net VSS space 5 members [list [list $nmos $nmos_stubs]]]] \
    -top [list [dict create kind n net VDD members [list [list $pmos $pmos_stubs]]]]
