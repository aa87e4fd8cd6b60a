* Matched pair threshold offset
.param vdd=5.0
.param ibias=10u

* diode-connect each half at the same drain current
* Use 10 uA, about 0.12 V of overdrive, so the gate difference is the threshold difference.
Xpair da db da db 0 0 pair_test
Vdd vdd 0 {vdd}
Ia vdd da {ibias}
Ib vdd db {ibias}

.control
set num_threads=1
op

* report the gate difference and one gate voltage
let offset = (v(da) - v(db)) * 1000
let vgs = v(da)
echo "offset_mv = $&offset"
echo "vgs_a_v = $&vgs"
.endc
.end
