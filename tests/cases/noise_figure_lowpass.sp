** Ideal noiseless mixer behind a low-pass: the 50 ohm source at 290 K and 10 pF to ground
* The source resistor and Cshunt form a first-order low-pass with its corner at 318 MHz,
* well below the LO, so the image at LO - f reaches the IF more strongly than the signal
* at LO + f. The test fills the LO frequency and the circuit temperature.
.temp {{celsius}}
Vin source 0 dc 0
Rsource source in 50 temp=16.85
Cshunt in 0 10p
Bplus outp 0 v = 0.5 * v(in) * cos(2 * pi * {{lo_hz}} * time)
Bminus outn 0 v = -0.5 * v(in) * cos(2 * pi * {{lo_hz}} * time)
.end
