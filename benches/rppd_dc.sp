* rppd array DC resistance bench

* Each array carries 1.5 mA, the current of R1 to R4 and of each load in the
* mixer. A bare kit rppd unit of the same size carries one string's share of
* it, so that the nominal follows the corner's sheet resistance and temperature.
.param iforce = 1.5m
.csparam iforce = {iforce}

* IF load, 2 series by 2 parallel units of 2 by 1.275 um
.param load_series = 2
.param load_parallel = 2
.csparam load_series = {load_series}
.csparam load_parallel = {load_parallel}
I1 0 a1 {iforce}
X1 a1 0 0 rppd_array
I2 0 u2 {iforce / load_parallel}
XU2 u2 0 0 rppd w=2u l=1.275u b=0

* Emitter resistor, 8 parallel units of 2 by 1.58 um
.param emitter_series = 1
.param emitter_parallel = 8
.csparam emitter_series = {emitter_series}
.csparam emitter_parallel = {emitter_parallel}
I3 0 a3 {iforce}
X3 a3 0 0 rppd_array_30
I4 0 u4 {iforce / emitter_parallel}
XU4 u4 0 0 rppd w=2u l=1.58u b=0

.control
op

* Compare each array with its units' nominal at this corner
let load = v(a1) / iforce
let load_nominal = v(u2) / (iforce / load_parallel) * load_series / load_parallel
let load_wiring = 100 * (load / load_nominal - 1)
let emitter = v(a3) / iforce
let emitter_nominal = v(u4) / (iforce / emitter_parallel) * emitter_series / emitter_parallel
let emitter_wiring = 100 * (emitter / emitter_nominal - 1)
echo "ohms_load = $&load"
echo "nominal_load = $&load_nominal"
echo "wiring_load_pct = $&load_wiring"
echo "ohms_30 = $&emitter"
echo "nominal_30 = $&emitter_nominal"
echo "wiring_30_pct = $&emitter_wiring"
.endc
.end
