* Piezoelectric transducer and off-chip parts

* set the defaults of a bench run by hand
.param ip=600u fp=200 cp=110n rp=1meg lflip=1m resr=5 cl=1u rl=20k

* model the transducer between VP and VN
*
* The current source floats between the terminals, because a source tied to
* ground would bypass the bridge. Keep the pad capacitors, because without a
* path to ground from each terminal the transient stops with 'timestep too
* small' while the bridge is off.
.subckt xducer vp vn ip={ip} fp={fp} cp={cp} rp={rp} cpad=10p delay=0
Ip vn vp sin(0 {ip} {fp} {delay})
Cp vp vn {cp}
Rp vp vn {rp}
Cpad_p vp 0 {cpad}
Cpad_n vn 0 {cpad}
.ends xducer

* model the same transducer with its current at dip_ip from dip_from to dip_to
*
* Give both times as whole cycles from delay. The second source then takes
* ip - dip_ip off the first one from dip_from on, and the third puts it back
* from dip_to on, so the amplitude changes at a zero crossing and the current
* stays continuous.
.subckt xducer_dip vp vn ip={ip} fp={fp} cp={cp} rp={rp} cpad=10p delay=0 dip_ip=20u dip_from=0 dip_to=0
Ip vn vp sin(0 {ip} {fp} {delay})
Icut vp vn sin(0 {ip - dip_ip} {fp} {dip_from})
Iback vn vp sin(0 {ip - dip_ip} {fp} {dip_to})
Cp vp vn {cp}
Rp vp vn {rp}
Cpad_p vp 0 {cpad}
Cpad_n vn 0 {cpad}
.ends xducer_dip

* place the flip inductor between LX and LY
.subckt flip_inductor lx ly lflip={lflip} resr={resr}
Lflip lx series {lflip}
Resr series ly {resr}
.ends flip_inductor

* load VRECT
.subckt load vrect cl={cl} rl={rl}
Cl vrect 0 {cl}
Rl vrect 0 {rl}
.ends load
