** 6 dB T attenuator at 85 C between a 50 ohm source at 290 K and a noiseless 50 ohm load
* The series arms are 50 (K - 1) / (K + 1) and the shunt arm 100 K / (K^2 - 1), with
* K = 10^(6/20). The load is a transconductance of 20 mS across its own nodes, which
* neither .noise nor the injector gives any noise.
.temp 85
Vin in 0 dc 0 ac 1
Rsource in a 50 temp=16.85
Rseries1 a mid 16.61394
Rshunt mid 0 66.93104
Rseries2 mid out 16.61394
Gload out 0 out 0 20m
.end
