* Ideal mixer with a known polynomial transconductor, on the two-tone bench's stimulus
* The RF port is a matched 50 ohm load. Its voltage x drives an IF of
* (x + cubic x^3) times twice the unit LO, plus square x^2 straight to the IF,
* split evenly between if_p and if_n about 2 V. The powers are written as
* products, because ngspice takes x ^ 3 as |x| ^ 3.
.param tone = 0
.param cubic = {{cubic}}
.param square = {{square}}
Vtone1 rf_mid 0 dc 0 sin(0 {tone} {{tone1_hz}} 0 0 {{tone1_phase}})
Vtone2 rf_source rf_mid dc 0 sin(0 {tone} {{tone2_hz}} 0 0 {{tone2_phase}})
Rrf rf rf_source 50
Rport rf 0 50
Vlop lo_source_p 0 dc 0 sin(0 {{lo_amplitude}} {{lo_hz}})
Vlon lo_source_n 0 dc 0 sin(0 -{{lo_amplitude}} {{lo_hz}})
Bif if_diff 0 v = (v(rf) + cubic * v(rf) * v(rf) * v(rf)) * 2 * v(lo_source_p) / {{lo_amplitude}}
+ + square * v(rf) * v(rf)
Bifp if_p 0 v = 2 + v(if_diff) / 2
Bifn if_n 0 v = 2 - v(if_diff) / 2
.control
set wr_singlescale
set wr_vecnames
{{tone_runs}}
.endc
.end
