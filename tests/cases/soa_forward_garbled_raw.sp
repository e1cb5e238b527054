** SOA forward-bias cell whose raw file gets a value that is not a number
Vif_p if_p 0 1.0
Vif_n if_n 0 1.0
Vlo_p lo_p 0 0.8
Vlo_n lo_n 0 0.8
Vtail tail 0 0.1
Vd d 0 1.0
Vg g 0 0.5
XDUT if_p if_n lo_p lo_n tail d g 0 soa_forward
.control
set filetype=ascii
op
write soa_op.raw
shell sed -i 's/1[.]000000/1.0z0000/' soa_op.raw
.endc
.end
