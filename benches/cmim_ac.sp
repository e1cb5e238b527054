* cap_cmim array AC bench

* Each array is driven at top with bottom at ground, and its capacitance is
* read from the source current at 70 MHz and 2.4 GHz. The same array driven
* at bottom, and driven at both plates together, gives the bottom plate's
* capacitance to the substrate as (bottom + both - top) / 2.
* Coupling array, top driven, bottom driven, both driven
Va1 a1 0 dc 0 ac 1
X1 a1 0 cmim_array
Va2 a2 0 dc 0 ac 1
X2 0 a2 cmim_array
Va3 a3 0 dc 0 ac 1
X3 a3 a3 cmim_array

* Decoupling array, the same three drives
Vd1 d1 0 dc 0 ac 1
X4 d1 0 cmim_array_decap
Vd2 d2 0 dc 0 ac 1
X5 0 d2 cmim_array_decap
Vd3 d3 0 dc 0 ac 1
X6 d3 d3 cmim_array_decap

* Bare kit units of the same sizes
Vu1 u1 0 dc 0 ac 1
XU1 u1 0 cap_cmim w=10u l=10u
Vu2 u2 0 dc 0 ac 1
XU2 u2 0 cap_cmim w=20u l=20u

.control
foreach freq 70e6 2.4e9
  ac lin 1 $freq $freq
  let omega = 2 * pi * $freq
  let array = -imag(i(va1)) / omega * 1e15
  let decap = -imag(i(vd1)) / omega * 1e15
  if $freq < 1e9
    echo "array_c_70meg_ff = $&array"
    echo "decap_c_70meg_ff = $&decap"
  else
    echo "array_c_2g4_ff = $&array"
    echo "decap_c_2g4_ff = $&decap"
  end
end

* Read the shares and the substrate capacitance at 70 MHz
setplot ac1
let units_array = 4
let units_decap = 9
let omega = 2 * pi * 70e6
let array = -imag(i(va1)) / omega
let decap = -imag(i(vd1)) / omega
let unit_array = -imag(i(vu1)) / omega
let unit_decap = -imag(i(vu2)) / omega
let share_array = 100 * (array / (units_array * unit_array) - 1)
let share_decap = 100 * (decap / (units_decap * unit_decap) - 1)
let substrate_array = (-imag(i(va2)) - imag(i(va3)) + imag(i(va1))) / (2 * omega) * 1e15
let substrate_decap = (-imag(i(vd2)) - imag(i(vd3)) + imag(i(vd1))) / (2 * omega) * 1e15
let bare_array = unit_array * 1e15
let bare_decap = unit_decap * 1e15
echo "array_unit_ff = $&bare_array"
echo "decap_unit_ff = $&bare_decap"
echo "array_share_pct = $&share_array"
echo "decap_share_pct = $&share_decap"
echo "array_bottom_substrate_ff = $&substrate_array"
echo "decap_bottom_substrate_ff = $&substrate_decap"
.endc
.end
