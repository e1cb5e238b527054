* Static quad: a current between the LO bases holds lo_p high, and .ac gives
* the RF to IF transfer at 2.4 GHz, the IF impedance at 2.4 GHz and 70 MHz,
* and the LO's transfer from its source to the quad bases at 2.33 GHz
Vcc vcc 0 {vdd}
Iref vcc iref 20u
Vmode mode 0 1.2
Vrf rf_source 0 dc 0 ac 1
Rrf rf_source rf 50
Vlop lo_source_p 0 dc 0 ac 0
Vlon lo_source_n 0 dc 0 ac 0
Rlop lo_p lo_source_p 50
Rlon lo_n lo_source_n 50
Cifp if_p 0 0.5p
Cifn if_n 0 0.5p
Iif if_n if_p dc 0 ac 0
xdut rf lo_p lo_n if_p if_n iref mode vcc 0 mixer

* About 44 ohm of bias resistor on each side turns 5 mA into 0.44 V across
* the bases, which switches the quad fully
Ilo xdut.lo_base_n xdut.lo_base_p 5m

.control
op
let lo_base_v = v(xdut.lo_base_p) - v(xdut.lo_base_n)
echo "lo_base_v = $&lo_base_v"

* RF to differential IF at the RF
ac lin 1 2.4e9 2.4e9
let transfer = v(if_p) - v(if_n)
let transfer_re = real(transfer)
let transfer_im = imag(transfer)
echo "transfer_re = $&transfer_re"
echo "transfer_im = $&transfer_im"

* Differential IF impedance at the RF and at the IF
alter vrf ac = 0
alter iif ac = 1
ac lin 1 2.4e9 2.4e9
let z_rf = v(if_p) - v(if_n)
let z_rf_re = real(z_rf)
let z_rf_im = imag(z_rf)
echo "z_rf_re = $&z_rf_re"
echo "z_rf_im = $&z_rf_im"
ac lin 1 70e6 70e6
let z_if = v(if_p) - v(if_n)
let z_if_re = real(z_if)
let z_if_im = imag(z_if)
echo "z_if_re = $&z_if_re"
echo "z_if_im = $&z_if_im"

* Differential LO at the bases over the differential LO source
alter iif ac = 0
alter vlop ac = 0.5
alter vlon ac = -0.5
ac lin 1 2.33e9 2.33e9
let lo_transfer = (v(xdut.lo_base_p) - v(xdut.lo_base_n)) / (v(lo_source_p) - v(lo_source_n))
let lo_transfer_re = real(lo_transfer)
let lo_transfer_im = imag(lo_transfer)
echo "lo_transfer_re = $&lo_transfer_re"
echo "lo_transfer_im = $&lo_transfer_im"
.endc
.end
