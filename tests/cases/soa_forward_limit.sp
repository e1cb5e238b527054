** SOA forward-bias cell just past the 0.6 V limit
* XQ1 sits at 0.6001 V from base to collector, its collector held at 0 V so that
* the figure is the base source's value. XQ2 is reverse biased at -0.3 V.
Vif_p if_p 0 0
Vif_n if_n 0 1.0
Vlo_p lo_p 0 0.6001
Vlo_n lo_n 0 0.7
Vtail tail 0 0.9
Vd d 0 1.0
Vg g 0 0.5
XDUT if_p if_n lo_p lo_n tail d g 0 soa_forward
.control
set filetype=ascii
op
write soa_op.raw
.endc
.end
