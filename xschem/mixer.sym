v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 -20 -100 -20 {}
L 4 100 -40 120 -40 {}
L 4 100 40 120 40 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=rf dir=in}
B 5 -122.5 -42.5 -117.5 -37.5 {name=lo_p dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=lo_n dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=if_p dir=out}
B 5 117.5 37.5 122.5 42.5 {name=if_n dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=iref dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=mode dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=vcc dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=gnd dir=inout}
T {rf} -95 -87 0 0 0.2 0.2 {}
T {lo_p} -95 -47 0 0 0.2 0.2 {}
T {lo_n} -95 -27 0 0 0.2 0.2 {}
T {iref} -95 33 0 0 0.2 0.2 {}
T {mode} -95 73 0 0 0.2 0.2 {}
T {if_p} 95 -47 0 1 0.2 0.2 {}
T {if_n} 95 33 0 1 0.2 0.2 {}
T {vcc} 5 -117 0 0 0.2 0.2 {}
T {gnd} 5 103 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 105 -135 0 0 0.2 0.2 {}
