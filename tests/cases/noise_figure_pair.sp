** npn13G2 pair switched by a square LO on a 40 uA tail, each collector held at 1.5 V
* Each base steps 0.2 V either side of 0.9 V with 20 ps edges, so one device carries the
* tail while the other's base-emitter voltage sits about 0.4 V below it. Vsense1 and
* Vsense2 read the collector currents. The test fills the LO period, the 20 ps edges, the
* pulse width and the 40 uA tail.
Vcc vcc 0 dc 1.5
Vsense1 vcc c1 dc 0
Vsense2 vcc c2 dc 0
Vlop b1 0 dc 0.9 pulse(0.7 1.1 0 {{lo_edge}} {{lo_edge}} {{lo_width}} {{lo_period}})
Vlon b2 0 dc 0.9 pulse(1.1 0.7 0 {{lo_edge}} {{lo_edge}} {{lo_width}} {{lo_period}})
Itail e 0 dc {{tail}}
xdut c1 c2 b1 b2 e 0 noise_figure_pair
.end
