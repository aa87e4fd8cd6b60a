* Four MDDEs with the transducer, the load and a stand-in flip network

* transducer and load
Xsource vp vn xducer
Xload vrect load

* elements, each rail on its own ammeter so forward current reads positive
Vam_pp rail_pp vrect 0
Xpp vp rail_pp 0 vrect_a clk nb mdde_p
Vam_pn rail_pn vrect 0
Xpn vn rail_pn 0 vrect_a clk nb mdde_p
Vam_np 0 vss_np 0
Xnp vp vss_np 0 vrect_a clk pb mdde_n
Vam_nn 0 vss_nn 0
Xnn vn vss_nn 0 vrect_a clk pb mdde_n

* sense supply on its own ammeter, from VRECT or, with separate_supply, from vdd
Rsupply_vrect vrect supply {separate_supply ? 1e12 : 1e-3}
Vsupply_ext supply_ext 0 {vdd}
Rsupply_ext supply_ext supply {separate_supply ? 1e-3 : 1e12}
Vsupply supply vrect_a 0
Xbias vrect_a 0 pb nb mdde_bias

* stand-in flip network with the off-chip inductor and the damping resistor
Da vp lx dflip
Sa lx vp clk_a 0 sflip
Db vn ly dflip
Sb ly vn clk_b 0 sflip
Xinductor lx ly flip_inductor
Rdamp lx ly 10k
Clx lx 0 10p
Cly ly 0 10p
.model sflip sw vt=2.5 vh=0.1 ron=1 roff=1e10
.model dflip d is=1e-14 n=1 rs=0.5 cjo=5p

* flip clocks at the zero crossings of Ip, stopped at clock_stop
*
* CLK_A starts the flip as Ip turns positive and CLK_B as it turns negative, and
* every element is released at both, release_delay later. With a lead the flips
* start that much before each zero crossing, from the second cycle on.
.param first_a={lead > 0 ? 1/fp - lead : 0}
.param first_b={0.5/fp - lead}
.param first_release={(lead > 0 ? 0.5/fp - lead : 0) + release_delay}
Vclk_a_run clk_a_run 0 pulse(0 {vclock} {first_a} 10n 10n {pulse} {1/fp})
Vclk_b_run clk_b_run 0 pulse(0 {vclock} {first_b} 10n 10n {pulse} {1/fp})
Vclk_run clk_run 0 pulse(0 {vclock} {first_release} 10n 10n {pulse} {0.5/fp})
Bclk_a clk_a 0 v = v(clk_a_run) * (time < clock_stop ? 1 : 0)
Bclk_b clk_b 0 v = v(clk_b_run) * (time < clock_stop ? 1 : 0)
Bclk clk 0 v = v(clk_run) * (time < clock_stop ? 1 : 0)

* start settled, just before the flip that raises VP
.ic v(vrect)={vinit} v(vp)={-vdrop} v(vn)={vinit + vdrop}
