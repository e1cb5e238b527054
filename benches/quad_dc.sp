* Quad DC steering bench

* Each quad has 1.5 mA in tail_a and none in tail_b, so the out_n current
* is the off device's leakage. The LO is 160 mV peak per side, the least
* that the LO buffer delivers, held at its positive and negative peaks.
.param itail = 1.5m
.param vlo = 0.16
.param vcol = {vdd - 0.3}

Vcc vcc 0 {vdd}
Vcol col 0 {vcol}
Vhigh hi 0 {vcol + vlo}
Vlow lo 0 {vcol - vlo}

* Quad under test, LO at its positive peak and then at its negative peak
Vp1 col p1 0
Vn1 col n1 0
X1 p1 n1 hi lo ta1 tb1 0 0 hbt_quad
I1 ta1 0 {itail}
Itb1 tb1 0 0

Vp2 col p2 0
Vn2 col n2 0
X2 p2 n2 lo hi ta2 tb2 0 0 hbt_quad
I2 ta2 0 {itail}
Itb2 tb2 0 0

* Small quad
Vp3 col p3 0
Vn3 col n3 0
X3 p3 n3 hi lo ta3 tb3 0 0 hbt_quad_nx1
I3 ta3 0 {itail}
Itb3 tb3 0 0

Vp4 col p4 0
Vn4 col n4 0
X4 p4 n4 lo hi ta4 tb4 0 0 hbt_quad_nx1
I4 ta4 0 {itail}
Itb4 tb4 0 0

* Quad in its guard ring
Vp5 col p5 0
Vn5 col n5 0
X5 p5 n5 hi lo ta5 tb5 0 hbt_quad_ring
I5 ta5 0 {itail}
Itb5 tb5 0 0

Vp6 col p6 0
Vn6 col n6 0
X6 p6 n6 lo hi ta6 tb6 0 hbt_quad_ring
I6 ta6 0 {itail}
Itb6 tb6 0 0

.control
op

* Print both LO phases under one name, so that each is judged
let off1 = i(vn1) / (i(vp1) + i(vn1))
let off2 = i(vp2) / (i(vp2) + i(vn2))
let off3 = i(vn3) / (i(vp3) + i(vn3))
let off4 = i(vp4) / (i(vp4) + i(vn4))
let off5 = i(vn5) / (i(vp5) + i(vn5))
let off6 = i(vp6) / (i(vp6) + i(vn6))
echo "off_fraction_quad = $&off1"
echo "off_fraction_quad = $&off2"
echo "off_fraction_nx1 = $&off3"
echo "off_fraction_nx1 = $&off4"
echo "off_fraction_ring = $&off5"
echo "off_fraction_ring = $&off6"
.endc
.end
