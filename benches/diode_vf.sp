* Diode-connected MOS forward voltage at the rated current
.param vdd=5.0
.param rated=0.6m

* force the rated current through each diode
Xd dn 0 0 dp vdd vdd diode_test
Vdd vdd 0 {vdd}
In 0 dn {rated}
Ip dp 0 {rated}

.control
set num_threads=1
op
let n_vf = v(dn) * 1000
let p_vf = (v(vdd) - v(dp)) * 1000
echo "n_vf_mv = $&n_vf"
echo "p_vf_mv = $&p_vf"
.endc
.end
