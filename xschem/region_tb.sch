v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Operating points of the micromixer in both modes for the DC region command, written as ascii raw files that wesmi.region reads. The command adds the .save cards of each device's operating-point values. The RF and LO ports see their 50 ohm sources, and the IF outputs the 0.5 pF baseband input.} -720 -260 0 0 0.35 0.35 {}
C {vsource.sym} -700 0 0 0 {name=Vcc value="\{vdd\}" savecurrent=false}
C {isource.sym} -600 0 0 0 {name=Iref value=20u}
C {vsource.sym} -500 0 0 0 {name=Vmode value=1.2 savecurrent=false}
C {mixer.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -120 -80 0 0 {name=l1 lab=rf}
C {lab_pin.sym} -120 -40 0 0 {name=l2 lab=lo_p}
C {lab_pin.sym} -120 -20 0 0 {name=l3 lab=lo_n}
C {lab_pin.sym} -120 40 0 0 {name=l4 lab=iref}
C {lab_pin.sym} -120 80 0 0 {name=l5 lab=mode}
C {lab_pin.sym} 120 -40 0 1 {name=l6 lab=if_p}
C {lab_pin.sym} 120 40 0 1 {name=l7 lab=if_n}
C {lab_pin.sym} 0 -140 0 1 {name=l8 lab=vcc}
C {gnd.sym} 0 140 0 0 {name=l9 lab=0}
C {lab_pin.sym} -700 -30 0 0 {name=l10 lab=vcc}
C {gnd.sym} -700 30 0 0 {name=l11 lab=0}
C {lab_pin.sym} -600 -30 0 0 {name=l12 lab=vcc}
C {lab_pin.sym} -600 30 0 0 {name=l13 lab=iref}
C {lab_pin.sym} -500 -30 0 0 {name=l14 lab=mode}
C {gnd.sym} -500 30 0 0 {name=l15 lab=0}
C {res.sym} -400 0 0 0 {name=Rrf value=50 m=1}
C {lab_pin.sym} -400 -30 0 0 {name=l16 lab=rf}
C {gnd.sym} -400 30 0 0 {name=l17 lab=0}
C {res.sym} -300 0 0 0 {name=Rlop value=50 m=1}
C {lab_pin.sym} -300 -30 0 0 {name=l18 lab=lo_p}
C {gnd.sym} -300 30 0 0 {name=l19 lab=0}
C {res.sym} -200 0 0 0 {name=Rlon value=50 m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l20 lab=lo_n}
C {gnd.sym} -200 30 0 0 {name=l21 lab=0}
C {capa.sym} 250 -40 0 0 {name=Cifp value=0.5p m=1}
C {lab_pin.sym} 250 -70 0 0 {name=l22 lab=if_p}
C {gnd.sym} 250 -10 0 0 {name=l23 lab=0}
C {capa.sym} 350 40 0 0 {name=Cifn value=0.5p m=1}
C {lab_pin.sym} 350 10 0 0 {name=l24 lab=if_n}
C {gnd.sym} 350 70 0 0 {name=l25 lab=0}
C {code_shown.sym} -720 200 0 0 {name=control only_toplevel=false value="
.control
set filetype = ascii

* Demanding mode, mode high
op
write region_op_demanding.raw

* Relaxed mode, mode low
alter vmode dc = 0
op
write region_op_relaxed.raw
.endc
"}
