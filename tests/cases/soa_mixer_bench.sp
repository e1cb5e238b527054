** SOA bench of the mixer prototype, both modes at DC and during the start-up ramp
* The supply and the reference current ramp together from zero over 1 us, and each
* source's dc value sets the operating point.
Vcc vcc 0 dc {vdd} pwl(0 0 1u {vdd})
Iref vcc iref dc 20u pwl(0 0 1u 20u)
Vmode mode 0 1.2
Vrf rf 0 0
Vlop lo_p 0 0
Vlon lo_n 0 0
XDUT rf lo_p lo_n if_p if_n iref mode vcc 0 mixer
.control
set filetype=ascii
op
write soa_op_demanding.raw
tran 10n 3u uic
write soa_ramp_demanding.raw
alter vmode dc=0
op
write soa_op_relaxed.raw
tran 10n 3u uic
write soa_ramp_relaxed.raw
.endc
.end
