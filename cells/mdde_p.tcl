# P-type MDDE

# draw the cold-start junction and the main with its stubs
lassign [lieflip::cold_junction -width 10 -length 0.5 -drain 10 -drain_net VRECT -well_net X \
    -stubs metal3 -name mdde_p_junction] junction junction_stubs junction_ports
lassign [lieflip::switch_member -type pfet_g5v0d10v5 -width 60 -finger 10 -length 0.5 \
    -current 0.6 -stubs metal3 -gate_net G -drain_net X -member mdde_p_main] main main_stubs main_ports

# draw the well switch and the hold device, which share the main's well
lassign [lieflip::device_row -type pfet_g5v0d10v5 -name mdde_p_well -stubs metal3 -devices {
    {name XWA w 1 l 0.5 d WELL g VRECT s X}
    {name XWB w 1 l 0.5 d WELL g X s VRECT}
    {name XWG w 1 l 0.5 d WELL g G s VRECT}
    {name XHO w 0.42 l 1 d G g VRECT_A s WELL}
}] well well_stubs

# draw the sense circuit, the logic and the gate driver
set supplies {VDD VRECT_A VSS VSUB}
set logic [list \
    schmitt XI1 [list A D1 Y SETB {*}$supplies] \
    schmitt XI3 [list A D2 Y FWB {*}$supplies] \
    nor2 XG1 [list A CLK B FWB Y RSTB {*}$supplies] \
    nand2 XL.XL1 [list A SETB B OFF Y ON {*}$supplies] \
    nand2 XL.XL2 [list A RSTB B ON Y OFF {*}$supplies] \
    inv XDR [list A OFF Y GD {*}$supplies]]
lassign [lieflip::device_row -type pfet_g5v0d10v5 -name mdde_p_pmos -stubs metal3 -devices [concat {
    {name XMB w 2 l 4 nf 16 d VB g VB s VRECT}
    {name XM1 w 0.5 l 4 d D1 g VB s X}
    {name XM2 w 2 l 4 nf 12 d D2 g VB s X}
} [lieflip::logic_devices pfet_g5v0d10v5 $logic] {
    {name XPO w 4 l 0.5 d Q g GD s VRECT_A}
}]] pmos pmos_stubs
lassign [lieflip::device_row -type pfet_g5v0d10v5 -name mdde_p_diode -stubs metal3 -devices {
    {name XDS w 4 l 0.5 d G g G s Q}
}] diode diode_stubs
lassign [lieflip::device_row -type nfet_g5v0d10v5 -name mdde_p_nmos -devices [concat {
    {name XSR w 4 l 16 d VB g NB s VSUB}
    {name XSS w 4 l 16 d D1 g NB s VSUB}
    {name XSF w 4 l 16 d D2 g NB s VSUB}
} [lieflip::logic_devices nfet_g5v0d10v5 $logic] {
    {name XSL w 0.42 l 16 d SL g NB s VSUB}
    {name XSET w 2 l 0.5 d G g GD s SL}
}]] nmos nmos_stubs

# join them through the channel, with the PMOS above it
#
# The junction sits low enough that its drain column meets the main's source strap.
lassign [lieflip::block -name mdde_p -ports {VSUB VRECT_A CLK NB} \
    -bottom [list [dict create kind p net VSUB members [list [list $nmos $nmos_stubs]]]] \
    -top [list \
        [dict create kind none lift -2.7 members [list [list $junction $junction_stubs]]] \
        [dict create kind n net WELL space 5 members [list [list $main $main_stubs] [list $well $well_stubs]]] \
        [dict create kind n net Q members [list [list $diode $diode_stubs]]] \
        [dict create kind n net VRECT_A members [list [list $pmos $pmos_stubs]]]]] \
    block block_ports layout

# run the main's source out to its pin across the junction's drain
set left [lindex [lieflip::cell_bbox mdde_p] 0]
load mdde_p -silent
lassign [lieflip::block_rect $layout top $main [dict get $main_ports S]] layer x1 y1 x2 y2
set bus [list metal2 $left $y1 $x1 $y2]
lieflip::paint_um {*}$bus
lieflip::record_port mdde_p VRECT $bus
lieflip::pin VRECT [list metal2 $left $y1 [expr {$left + 1.0}] $y2]
lieflip::via1_join $bus [lieflip::block_rect $layout top $junction [dict get $junction_ports VRECT]]

# run the main's drain to the junction's well, which the drain's riser stops
lassign [lieflip::block_rect $layout top $main [dict get $main_ports D]] layer x1 y1 x2 y2
lassign [lieflip::block_rect $layout top $junction [dict get $junction_ports X]] layer sx1 sy1 sx2 sy2
set bus [list metal2 $sx1 $y1 $x1 $y2]
lieflip::paint_um {*}$bus
lieflip::record_port mdde_p X $bus
lieflip::pin X [list metal2 $sx1 $y1 [expr {$sx1 + 1.0}] $y2]
set strip [list metal2 $sx1 [expr {$y1 - 1.0}] $sx2 [expr {$y2 + 1.0}]]
lieflip::paint_um {*}$strip
lieflip::via1_join $strip [list metal1 $sx1 [expr {$y1 - 1.0}] $sx2 [expr {$y2 + 1.0}]]
