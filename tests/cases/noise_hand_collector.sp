** npn13G2 with its base and emitter at AC ground, collector current read through a 0 V source
* Hsense gives one volt for each ampere through Vsense, for .noise, which reads voltages only.
Vcc vcc 0 dc 1.5
Vsense vcc c dc 0
Hsense sense 0 Vsense 1
Vb b 0 dc 0.75 ac 1
xdut c b 0 0 noise_hand_hbt
.end
