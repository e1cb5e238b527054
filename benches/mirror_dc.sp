* Mirror DC ratio bench

* Each mirror takes 0.75 mA for each unit of Q2 into in, and its out is held
* at 1.0 V, the level that Q4's emitter sets on Q3's collector in the mixer.
* The error is the out current over the ratio times the in current, minus
* one, in percent, with the base currents of both devices included.
.param iunit = 0.75m
.param vout = 1.0

Vhold hold 0 {vout}

* Ratio 1, two units each, 1.5 mA in
Iin1 0 s1 {2 * iunit}
Vi1 s1 in1 0
Vo1 hold o1 0
X1 in1 o1 0 hbt_mirror

* Ratio 2, one unit of Q2, 0.75 mA in
Iin2 0 s2 {iunit}
Vi2 s2 in2 0
Vo2 hold o2 0
X2 in2 o2 0 hbt_mirror_ratio2

.control
op

let error1 = 100 * (i(vo1) / (1 * i(vi1)) - 1)
let error2 = 100 * (i(vo2) / (2 * i(vi2)) - 1)
echo "ratio_error_pct_mirror = $&error1"
echo "ratio_error_pct_ratio2 = $&error2"
.endc
.end
