# N-type MDDE

# draw the cold-start junction and the main with its stubs
lassign [lieflip::cold_junction -width 10 -length 0.5 -drain 10 -drain_net X -well_net VSS \
    -name mdde_n_junction] junction junction_stubs junction_ports
lassign [lieflip::switch_member -type nfet_g5v0d10v5 -width 20 -finger 5 -length 0.5 \
    -current 0.6 -gate_net G -drain_net X -member mdde_n_main] main main_stubs main_ports

# draw the sense circuit, the logic and the gate driver
set supplies {VDD VRECT_A VSS VSUB}
set logic [list \
    schmitt XI1 [list A D1 Y SET {*}$supplies] \
    schmitt XI3 [list A D2 Y FW {*}$supplies] \
    inv XI4 [list A CLK Y CLKB {*}$supplies] \
    nand2 XG1 [list A CLKB B FW Y RST {*}$supplies] \
    nor2 XL.XL1 [list A SET B ON Y OFF {*}$supplies] \
    nor2 XL.XL2 [list A RST B OFF Y ON {*}$supplies] \
    inv XDR [list A ON Y GD {*}$supplies]]
lassign [lieflip::device_row -type nfet_g5v0d10v5 -name mdde_n_nmos -devices [concat {
    {name XMB w 2 l 4 nf 16 d VB g VB s VSS}
    {name XM1 w 0.5 l 4 d D1 g VB s X}
    {name XM2 w 2 l 4 nf 12 d D2 g VB s X}
} [lieflip::logic_devices nfet_g5v0d10v5 $logic] {
    {name XPO w 4 l 0.5 d P g GD s VSUB}
    {name XDS w 4 l 0.5 d G g G s P}
}]] nmos nmos_stubs
lassign [lieflip::device_row -type pfet_g5v0d10v5 -name mdde_n_pmos -stubs metal3 -devices [concat {
    {name XSR w 4 l 16 d VB g PB s VRECT_A}
    {name XSS w 4 l 16 d D1 g PB s VRECT_A}
    {name XSF w 4 l 16 d D2 g PB s VRECT_A}
} [lieflip::logic_devices pfet_g5v0d10v5 $logic] {
    {name XSL w 0.42 l 16 d SL g PB s VRECT_A}
    {name XSET w 2 l 0.5 d G g GD s SL}
}]] pmos pmos_stubs
lassign [lieflip::device_row -type pfet_g5v0d10v5 -name mdde_n_hold -stubs metal3 -devices {
    {name XHO w 0.42 l 1 d VSUB g VRECT_A s G}
}] hold hold_stubs

# join them through the channel, the hold device in a well of its own on the gate
lassign [lieflip::block -name mdde_n -ports {VSUB VRECT_A CLK PB} \
    -bottom [list \
        [dict create kind none members [list [list $junction $junction_stubs]]] \
        [dict create kind p net VSUB space 5 members [list [list $main $main_stubs] [list $nmos $nmos_stubs]]]] \
    -top [list \
        [dict create kind n net VRECT_A members [list [list $pmos $pmos_stubs]]] \
        [dict create kind n net G members [list [list $hold $hold_stubs]]]]] \
    block block_ports layout

# run the main's drain and source out to the pins on the left, across the junction
set left [lindex [lieflip::cell_bbox mdde_n] 0]
load mdde_n -silent
foreach net {X VSS} strap {D S} {
    lassign [lieflip::block_rect $layout bottom $main [dict get $main_ports $strap]] layer x1 y1 x2 y2
    set bus [list metal2 $left $y1 $x1 $y2]
    lieflip::paint_um {*}$bus
    set bus_$net $bus
    lieflip::record_port mdde_n $net $bus
    lieflip::pin $net [list metal2 $left $y1 [expr {$left + 1.0}] $y2]
}
lieflip::via1_join $bus_X [lieflip::block_rect $layout bottom $junction [dict get $junction_ports X]]
lassign $bus_VSS layer x1 y1 x2 y2
lassign [lieflip::block_rect $layout bottom $junction [dict get $junction_ports VSS]] layer sx1 sy1 sx2 sy2
set strip [list metal2 $sx1 [expr {$y1 - 1.0}] $sx2 [expr {$y2 + 1.0}]]
lieflip::paint_um {*}$strip
lieflip::via1_join $strip [list metal1 $sx1 [expr {$y1 - 1.0}] $sx2 [expr {$y2 + 1.0}]]
