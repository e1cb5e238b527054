** SOA probe whose relaxed raw file is removed after it is written
Vc1 c1 0 1.0
Vb1 b1 0 0
Ve1 e1 0 0
Vc2 c2 0 1.0
Vb2 b2 0 0
Vd1 d1 0 1.0
Vg1 g1 0 0
Vs1 s1 0 0
Vd2 d2 0 0
Vg2 g2 0 0
Vs2 s2 0 1.0
Vw2 w2 0 1.0
XDUT c1 b1 e1 c2 b2 d1 g1 s1 d2 g2 s2 w2 0 soa_probe
.control
set filetype=ascii
op
write soa_op_demanding.raw
write soa_op_relaxed.raw
shell rm soa_op_relaxed.raw
.endc
.end
