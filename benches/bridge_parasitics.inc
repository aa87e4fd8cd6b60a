* Junction devices that extraction leaves out of the MDDE bridge

* vertical PNP of every p+ diffusion in a well on VP, VN or VRECT
*
* Each P-type element has about 30 um2 of main drain on X, 12 um2 of sense source
* on X and 16 um2 of reference source on VRECT, in units of the kit's 11.56 um2
* device. The bench reaches only the pins, so the main drain's base is taken as
* VRECT, where the switched well sits while the main conducts, and the main
* source, which sits at the well's own potential then, is left out.
Xq_pp_drain 0 vrect_p vp sky130_fd_pr__pnp_05v5_W3p40L3p40 m=3
Xq_pp_sense 0 vrect_a vp sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
Xq_pp_reference 0 vrect_a vrect_p sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
Xq_pn_drain 0 vrect_n vn sky130_fd_pr__pnp_05v5_W3p40L3p40 m=3
Xq_pn_sense 0 vrect_a vn sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1
Xq_pn_reference 0 vrect_a vrect_n sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1

* deep n-wells on VP and VN: a flip switch each, and the cold-start junction's
* isolated p-well of each P-type element
*
* Each diode hangs on 1 ohm, about the spreading resistance of its well. The
* kit's diode model has a series resistance of 900e-12 ohm. Wired to the terminal
* directly it returned tens of uA of rounding current with its cathode near
* VRECT, and on a 0 V source that rounding noise in the branch current failed
* the convergence test and stopped runs with 'timestep too small'.
Rdnw_switch_p vp dnw_switch_p 1
Xdnw_switch_p 0 dnw_switch_p sky130_fd_pr__model__parasitic__diode_ps2dn area=3600 perim=240
Rdnw_switch_n vn dnw_switch_n 1
Xdnw_switch_n 0 dnw_switch_n sky130_fd_pr__model__parasitic__diode_ps2dn area=3600 perim=240
Rdnw_cold_p vp dnw_cold_p 1
Xdnw_cold_p 0 dnw_cold_p sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80
Rdnw_cold_n vn dnw_cold_n 1
Xdnw_cold_n 0 dnw_cold_n sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80
