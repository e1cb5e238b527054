* Static quad: a current between the LO bases holds lo_p high, and .ac gives
* the RF to IF transfer at 2.4 GHz and the IF impedance at 2.4 GHz and 70 MHz
Vcc vcc 0 {vdd}
Iref vcc iref 20u
Vmode mode 0 1.2
Vrf rf_source 0 dc 0 ac 1
Rrf rf_source rf 50
Rlop lo_p 0 50
Rlon lo_n 0 50
Cifp if_p 0 0.5p
Cifn if_n 0 0.5p
Iif if_n if_p dc 0 ac 0
xdut rf lo_p lo_n if_p if_n iref mode vcc 0 mixer

* About 2.2 kOhm of bias resistor on each side turns 100 uA into 0.44 V
* across the bases, which switches the quad fully
Ilo xdut.lo_base_n xdut.lo_base_p 100u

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
.endc
.end
