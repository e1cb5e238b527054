** SOA probe with the largest devices last in the netlist
Vc1 c1 0 1.2
Vb1 b1 0 0
Ve1 e1 0 0
Vc2 c2 0 1.4
Vb2 b2 0 0
Vd1 d1 0 1.1
Vg1 g1 0 0
Vs1 s1 0 0
Vd2 d2 0 0
Vg2 g2 0 0
Vs2 s2 0 1.3
Vw2 w2 0 1.3
XDUT c1 b1 e1 c2 b2 d1 g1 s1 d2 g2 s2 w2 0 soa_probe
.control
set filetype=ascii
op
write soa_op_demanding.raw
.endc
.end
