** SOA forward-bias cell with a hand-worked figure
* The op holds the quad reverse biased, XQ1 at 0.9 - 1.2 = -0.3 V and XQ2 at
* 0.8 - 1.0 = -0.2 V. At 1 ns of the ramp if_p falls to 0.5 V, so XQ1 reaches
* 0.9 - 0.5 = 0.4 V. XQ3 sits at 0.9 - 0.2 = 0.7 V throughout and is not judged.
Vif_p if_p 0 dc 1.2 pwl(0 1.2 1n 0.5 2n 1.2)
Vif_n if_n 0 1.0
Vlo_p lo_p 0 0.9
Vlo_n lo_n 0 0.8
Vtail tail 0 0.2
Vd d 0 1.0
Vg g 0 0.5
XDUT if_p if_n lo_p lo_n tail d g 0 soa_forward
.control
set filetype=ascii
op
write soa_op.raw
tran 0.1n 2n
write soa_ramp.raw
.endc
.end
