** SOA probe just past both limits
* XQ2 sits at 1.501 V collector-emitter and XM2 at 1.321 V from bulk to drain.
Vc1 c1 0 1.0
Vb1 b1 0 0
Ve1 e1 0 0
Vc2 c2 0 1.501
Vb2 b2 0 0
Vd1 d1 0 1.2
Vg1 g1 0 0
Vs1 s1 0 0
Vd2 d2 0 0
Vg2 g2 0 0.5
Vs2 s2 0 0.3
Vw2 w2 0 1.321
XDUT c1 b1 e1 c2 b2 d1 g1 s1 d2 g2 s2 w2 0 soa_probe
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include soa_probe.spice
.subckt soa_probe c1 b1 e1 c2 b2 d1 g1 s1 d2 g2 s2 w2 gnd
XQ1 c1 b1 e1 gnd npn13G2 Nx=1
XQ2 c2 b2 e2 gnd npn13G2
+ Nx=1
XRE e2 gnd gnd rppd w=2u l=0.655u b=0
XC1 c1 gnd cap_cmim w=5u l=5u
XM1 d1 g1 s1 gnd sg13_lv_nmos w=1u l=0.13u ng=1
XM2 d2 g2 s2 w2 sg13_lv_pmos w=1u l=0.13u ng=1
.ends
.control
set filetype=ascii
op
write soa_op_demanding.raw
.endc
.end
