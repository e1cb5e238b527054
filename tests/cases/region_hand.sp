** Region probe whose least VCE comes from a resistor divider
* XQ1's collector sits on a divider of two 1 kOhm resistors from 2.0 V, so it
* reads 1.0 V less 500 ohm times the collector current, over an emitter at 0.3 V.
Vtop top 0 2.0
R1 top c1 1k
R2 c1 0 1k
Vb1 b1 0 1.05
Ve1 e1 0 0.3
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
op
write region_op_relaxed.raw
.endc
.end
