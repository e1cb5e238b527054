* Hand-made extraction for the capacitance balance tests
* out_p: 2 fF + 1 fF = 3 fF; out_n: 2 fF + 1.5 fF + 0.5 fF = 4 fF
* lo_p and lo_n: 1 fF each
.subckt other out_p out_n
C1 out_p out_n 100f
.ends
.subckt quad out_p out_n lo_p lo_n gnd
Cw0 out_p gnd 2e-15
Cw1 out_n gnd 2f
Cw2 out_p lo_p 1f
Cw3 out_n lo_n 1.5f
Cw4 out_n
+ gnd 0.5f
X1 out_p lo_p gnd gnd npn13g2 nx=2
.ends quad
