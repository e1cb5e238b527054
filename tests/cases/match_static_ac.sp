* Static LO: a current between the LO bases holds lo_p high, as in the
* conversion-gain check, and .ac gives the RF port's impedance at 2.4 GHz
Vcc vcc 0 {vdd}
Iref vcc iref 20u
Vmode mode 0 1.2
Vrf rf_source 0 dc 0 ac 1
Rrf rf_source rf 50
Vlop lo_source_p 0 dc 0
Vlon lo_source_n 0 dc 0
Rlop lo_p lo_source_p 50
Rlon lo_n lo_source_n 50
Cifp if_p 0 0.5p
Cifn if_n 0 0.5p
xdut rf lo_p lo_n if_p if_n iref mode vcc 0 mixer
Ilo xdut.lo_base_n xdut.lo_base_p {lo_current}
.param lo_current = 5m

.control
ac lin 1 2.4e9 2.4e9
let zin = v(rf) / ((v(rf_source) - v(rf)) / 50)
let zin_re = real(zin)
let zin_im = imag(zin)
echo "zin_re_switched = $&zin_re"
echo "zin_im_switched = $&zin_im"

* Zero differential LO, all four quad devices conducting
alterparam lo_current = 0
reset
ac lin 1 2.4e9 2.4e9
let zin = v(rf) / ((v(rf_source) - v(rf)) / 50)
let zin_re = real(zin)
let zin_im = imag(zin)
echo "zin_re_balanced = $&zin_re"
echo "zin_im_balanced = $&zin_im"
.endc
.end
