* SOA probe cell: two npn13G2 and two lv MOS devices
* Every terminal sits at a port except the emitter of XQ2, which reaches gnd
* through an rppd unit, so the bench reads one inner net as xdut.e2.
.subckt soa_probe c1 b1 e1 c2 b2 d1 g1 s1 d2 g2 s2 w2 gnd
XQ1 c1 b1 e1 gnd npn13G2 Nx=1
XQ2 c2 b2 e2 gnd npn13G2
+ Nx=1
XRE e2 gnd gnd rppd w=2u l=0.655u b=0
XC1 c1 gnd cap_cmim w=5u l=5u
XM1 d1 g1 s1 gnd sg13_lv_nmos w=1u l=0.13u ng=1
XM2 d2 g2 s2 w2 sg13_lv_pmos w=1u l=0.13u ng=1
.ends
