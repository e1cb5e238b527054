v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Start-up from a zero state. The supply, the reference current and the mode level ramp together over the least supply ramp time of {{ramp_us}} us, the block settles for {{settle_count}} decoupling time constants, and then the mode steps to the other level. The mode's high level is the least one of the port table, {{mode_high}} V, and each reading is taken over the operating-point current at the 1.2 V logic level. The deck prints both operating-point currents, and wesmi.startup refuses one under its floor as a dead operating point and reports each mode's reading farthest from one.} -720 -260 0 0 0.35 0.35 {}
C {vsource.sym} -700 0 0 0 {name=Vcc value="dc \{vdd\} pwl(0 0 {{ramp}} \{vdd\})" savecurrent=false}
C {isource.sym} -600 0 0 0 {name=Iref value="dc 20u pwl(0 0 {{ramp}} 20u)"}
C {vsource.sym} -500 0 0 0 {name=Vmode value="dc \{mode_op\} pwl(0 0 {{ramp}} \{mode_start\} {{t_mode}} \{mode_start\} {{t_mode_end}} \{{{mode_high}} - mode_start\})" savecurrent=false}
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
.param mode_op = 1.2
.param mode_start = 0
.control
* Operating points of both modes at the logic levels
op
let idd_op_demanding = i(vcc)
let idd_op_demanding_ma = -1000 * i(vcc)
echo \\"idd_op_demanding_ma = $&idd_op_demanding_ma\\"
alterparam mode_op = 0
reset
op
let idd_op_relaxed = i(vcc)
let idd_op_relaxed_ma = -1000 * i(vcc)
echo \\"idd_op_relaxed_ma = $&idd_op_relaxed_ma\\"

* Relaxed ramp from a zero state, then a step to the demanding mode
tran {{tran_step}} {{t_stop}} uic
meas tran idd_settled avg i(vcc) from={{t_settled_from}} to={{t_mode}}
meas tran idd_stepped avg i(vcc) from={{t_stop_from}} to={{t_stop}}
let ramp_relaxed = idd_settled / op2.idd_op_relaxed
let step_demanding = idd_stepped / op1.idd_op_demanding
echo \\"ramp_relaxed = $&ramp_relaxed\\"
echo \\"step_demanding = $&step_demanding\\"

* Demanding ramp from a zero state, then a step to the relaxed mode
alterparam mode_start = {{mode_high}}
reset
tran {{tran_step}} {{t_stop}} uic
meas tran idd_settled avg i(vcc) from={{t_settled_from}} to={{t_mode}}
meas tran idd_stepped avg i(vcc) from={{t_stop_from}} to={{t_stop}}
let ramp_demanding = idd_settled / op1.idd_op_demanding
let step_relaxed = idd_stepped / op2.idd_op_relaxed
echo \\"ramp_demanding = $&ramp_demanding\\"
echo \\"step_relaxed = $&step_relaxed\\"
.endc
"}
