** Common-emitter npn13G2 with a 1 kOhm collector load and a 200 ohm base source resistance
Vcc vcc 0 dc 2.5
Rload vcc out 1k
Vb bias 0 dc 0.9 ac 1
Rsource bias b 200
xdut out b 0 0 noise_hand_hbt
.end
