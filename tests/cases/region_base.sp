** Region probe with every device in its region in both modes
* XQ1 has the least VCE, 1.0 V, in the demanding mode, and XQ2 the least,
* 0.9 V, in the relaxed mode, where its collector drops to 0.95 V.
Vc1 c1 0 1.0
Vb1 b1 0 0.8
Ve1 e1 0 0
Vc2 c2 0 1.2
Vb2 b2 0 0.85
Ve2 e2 0 0.05
Vd1 d1 0 1.0
Vg1 g1 0 0.9
Vs1 s1 0 0
Vd2 d2 0 0.2
Vg2 g2 0 0.3
Vs2 s2 0 1.2
xdut c1 b1 e1 c2 b2 e2 d1 g1 s1 d2 g2 s2 0 region_probe
.control
set filetype = ascii
op
write region_op_demanding.raw
alter vc2 dc = 0.95
op
write region_op_relaxed.raw
.endc
.end
