* Four MDDEs with the transducer, the load and a stand-in flip network

* transducer and load
Xsource vp vn xducer
Xload vrect load

* elements, each rail on its own ammeter so forward current reads positive
Vam_pp vrect_p vrect 0
Xpp vp vrect_p 0 vrect_a clk nb mdde_p
Vam_pn vrect_n vrect 0
Xpn vn vrect_n 0 vrect_a clk nb mdde_p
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

* stand-in VRECT clamp at the top of the clamp's threshold range
*
* It sinks up to 1 mA over about 20 mV around clamp_v, the same at every
* temperature, which a diode model with so sharp a knee is not.
.param clamp_v=5.1
Bclamp vrect 0 i = 1m * (1 + tanh((v(vrect) - clamp_v) / 5m)) / 2

* stand-in flip network with the off-chip inductor and the damping resistor
*
* Each switch is a conductance of 1 S that follows its clock smoothly. The
* ngspice switch with hysteresis stopped runs with 'timestep too small' at clock
* edges at loads away from 20 kohm.
Da vp lx dflip
Bsa lx vp i = v(lx, vp) * (1e-10 + (1 + tanh((v(clk_a) - 2.5) / 0.1)) / 2)
Db vn ly dflip
Bsb ly vn i = v(ly, vn) * (1e-10 + (1 + tanh((v(clk_b) - 2.5) / 0.1)) / 2)
Xinductor lx ly flip_inductor
Rdamp lx ly 10k
Clx lx 0 10p
Cly ly 0 10p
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

* step marks from each clock edge until the ring has decayed
*
* Every corner of a PWL source is a breakpoint, so this source, which drives
* nothing, keeps the step at 1 us or less for 60 us from each flip while the
* maximum step between flips is coarse. It repeats every half period.
.param marks_delay={lead > 0 ? 0.5/fp - lead : 0}
Vmarks marks 0 pwl(
+ 0u 0 1u 1 2u 0 3u 1 4u 0 5u 1 6u 0 7u 1 8u 0 9u 1
+ 10u 0 11u 1 12u 0 13u 1 14u 0 15u 1 16u 0 17u 1 18u 0 19u 1
+ 20u 0 21u 1 22u 0 23u 1 24u 0 25u 1 26u 0 27u 1 28u 0 29u 1
+ 30u 0 31u 1 32u 0 33u 1 34u 0 35u 1 36u 0 37u 1 38u 0 39u 1
+ 40u 0 41u 1 42u 0 43u 1 44u 0 45u 1 46u 0 47u 1 48u 0 49u 1
+ 50u 0 51u 1 52u 0 53u 1 54u 0 55u 1 56u 0 57u 1 58u 0 59u 1
+ 60u 0
+ {0.5/fp} 0) r=0 td={marks_delay}
Rmarks marks 0 1meg
