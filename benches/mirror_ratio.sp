* Mirror ratio with the output held at the input voltage
.param vdd=5.0
.param iin=20u

* sink the input current and hold the output at the input voltage
Xm in out vdd vdd mirror_test
Vdd vdd 0 {vdd}
Iin in 0 {iin}
Eout out 0 in 0 1

.control
set num_threads=1
op
let ratio = i(eout) / 20u
let error = (ratio / 4 - 1) * 100
echo "mirror_ratio = $&ratio"
echo "mirror_ratio_error_pct = $&error"
.endc
.end
