* Stand-ins for the extracted cap_cmim arrays, written here for the bench test
* The parasitic capacitors take their values from the parameters that the
* test sets, so that each figure of benches/cmim_ac.sp can be worked by hand.

.subckt cmim_array top bottom
XC1 top bottom cap_cmim w=10u l=10u
XC2 top bottom cap_cmim w=10u l=10u
XC3 top bottom cap_cmim w=10u l=10u
XC4 top bottom cap_cmim w=10u l=10u
Cplates top bottom {array_plates}
Ctop top 0 {array_top}
Cbottom bottom 0 {array_bottom}
.ends

.subckt cmim_array_decap top bottom
XC1 top bottom cap_cmim w=20u l=20u
XC2 top bottom cap_cmim w=20u l=20u
XC3 top bottom cap_cmim w=20u l=20u
XC4 top bottom cap_cmim w=20u l=20u
XC5 top bottom cap_cmim w=20u l=20u
XC6 top bottom cap_cmim w=20u l=20u
XC7 top bottom cap_cmim w=20u l=20u
XC8 top bottom cap_cmim w=20u l=20u
XC9 top bottom cap_cmim w=20u l=20u
Cplates top bottom {decap_plates}
Ctop top 0 {decap_top}
Cbottom bottom 0 {decap_bottom}
.ends
