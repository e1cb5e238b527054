* Region probe cell: two npn13G2 and two lv MOS, every terminal at a port
.subckt region_probe c1 b1 e1 c2 b2 e2 d1 g1 s1 d2 g2 s2 gnd
XQ1 c1 b1 e1 gnd npn13G2 Nx=1
XQ2 c2 b2 e2 gnd npn13G2 Nx=1
XM1 d1 g1 s1 gnd sg13_lv_nmos w=2u l=0.5u ng=1
XM2 d2 g2 s2 s2 sg13_lv_pmos w=4u l=0.5u ng=1
.ends
