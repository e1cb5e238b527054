** Ideal noiseless mixer: a 50 ohm source at 290 K into a behavioural multiplier by the LO
* The multiplier draws no current from the source's node and writes v(in) cos(2 pi f_LO t)
* between its outputs, half on each side, so both sidebands reach the IF at a gain of 1/2.
* The test fills the LO frequency and the circuit temperature.
.temp {{celsius}}
Vin source 0 dc 0
Rsource source in 50 temp=16.85
Bplus outp 0 v = 0.5 * v(in) * cos(2 * pi * {{lo_hz}} * time)
Bminus outn 0 v = -0.5 * v(in) * cos(2 * pi * {{lo_hz}} * time)
.end
