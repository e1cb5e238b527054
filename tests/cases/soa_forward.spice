* SOA forward-bias cell: a quad pair on the IF ports and one more npn13G2
* XQ1 and XQ2 have their collectors on if_p and if_n and form the quad. XQ3 has
* its collector on tail, so its forward bias is left out of vbc_forward_max_v.
.subckt soa_forward if_p if_n lo_p lo_n tail d g gnd
XQ3 tail lo_p gnd gnd npn13G2 Nx=1
XQ1 if_p lo_p tail gnd npn13G2 Nx=1
XQ2 if_n lo_n tail gnd npn13G2
+ Nx=1
XM1 d g gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
.ends
