* Power switch drop at the rated current
.param vdd=5.0
.param rated_n=3m rated_p=2m

* full gate drive from the corner supply
Vdd vdd 0 {vdd}
Xn n_drain vdd 0 0 switch_n_test
In 0 n_drain {rated_n}
Xp p_drain 0 vdd vdd switch_p_test
Ip p_drain 0 {rated_p}

.control
set num_threads=1
op
let n_drop = v(n_drain) * 1000
let p_drop = (v(vdd) - v(p_drain)) * 1000
echo "n_drop_mv = $&n_drop"
echo "p_drop_mv = $&p_drop"
.endc
.end
