* Noise cell: each device kind that the injector models, with parallel pairs
* XQ1A and XQ1B are one device in two halves, as are R1 and R2. XQ1C sits on
* the same nets at another size, and XQ2 has the same size on other nets.
.subckt noise_cell in out vcc bias gnd
.param wide=2u
XQ1A out in e1 gnd npn13G2 Nx=1
XQ1B out in e1 gnd npn13G2 Nx=1
XQ1C out in e1 gnd npn13G2 Nx=2
XQ2 vcc in e2 gnd npn13G2 Nx=1
XR1 e1 gnd gnd rppd w=2u l=2u m=2 b=0
XR2 e2 gnd gnd rppd w=2u l=2u m=1 b=0
XC1 out gnd cap_cmim w=5u l=5u m=1
XM1 bias bias gnd gnd sg13_lv_nmos
+ w=1u l=0.5u ng=1
XM2 bias bias vcc vcc sg13_lv_pmos w=2u l=0.5u ng=1
R1 vcc out 4k
R2 vcc out r=4k
C1 out gnd 10f
.ends
