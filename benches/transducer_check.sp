* Transducer open-circuit amplitude
.include transducer.inc

* transducer with its pads and Rp only
Xsource vp vn xducer

* start on the settled waveform
*
* With Rp Cp = 0.11 s an offset from a cold start would last the whole run, so
* V(VP) - V(VN) starts at -Vp, split evenly about ground, where the settled
* waveform has its negative peak.
.ic v(vp)={-ip/(4*acos(-1)*fp*cp)} v(vn)={ip/(4*acos(-1)*fp*cp)}

.csparam fp={fp}

.control
set num_threads=1

* run 20 cycles and keep the last
let period = 1 / fp
let step = period / 2000
let stop = 20 * period
let start = 19 * period
tran $&step $&stop $&start $&step uic

* halve the swing of the last cycle
let across = v(vp) - v(vn)
meas tran top max across
meas tran bottom min across
let amplitude = (top - bottom) / 2
echo "vp_open_v = $&amplitude"
.endc
.end
