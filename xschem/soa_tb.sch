v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Node voltages for the safe-operating-area command. The operating points of both modes, the start-up ramps over the least supply ramp time of {{ramp_us}} us with their mode steps, and a two-tone run in the demanding mode are written as ascii raw files, which wesmi.soa reads. The two-tone run applies the iip3 bench's tones at their upper level of {{tone_dbm}} dBm each with the 0 dBm LO, from a settled operating point, up to {{tone_stop_periods}} LO periods, past the envelope's crest at {{tone_crest_periods}}.} -720 -300 0 0 0.35 0.35 {}
C {vsource.sym} -700 0 0 0 {name=Vcc value="dc \{vdd\} pwl(0 \{settled * vdd\} {{ramp}} \{vdd\})" savecurrent=false}
C {isource.sym} -600 0 0 0 {name=Iref value="dc 20u pwl(0 \{settled * 20u\} {{ramp}} 20u)"}
C {vsource.sym} -500 0 0 0 {name=Vmode value="dc \{mode_start\} pwl(0 \{settled * mode_start\} {{ramp}} \{mode_start\} {{t_mode}} \{mode_start\} {{t_mode_end}} \{1.2 - mode_start\})" savecurrent=false}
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
C {vsource.sym} -400 200 0 0 {name=Vtone1 value="dc 0 sin(0 \{tone\} {{tone1_hz}} 0 0 {{tone1_phase}})" savecurrent=false}
C {gnd.sym} -400 230 0 0 {name=l16 lab=0}
C {lab_pin.sym} -400 170 0 0 {name=l17 lab=rf_mid}
C {vsource.sym} -400 100 0 0 {name=Vtone2 value="dc 0 sin(0 \{tone\} {{tone2_hz}} 0 0 {{tone2_phase}})" savecurrent=false}
C {lab_pin.sym} -400 130 0 0 {name=l18 lab=rf_mid}
C {lab_pin.sym} -400 70 0 0 {name=l19 lab=rf_source}
C {res.sym} -400 0 0 0 {name=Rrf value={{rf_ohms}} m=1}
C {lab_pin.sym} -400 -30 0 0 {name=l20 lab=rf}
C {lab_pin.sym} -400 30 0 0 {name=l21 lab=rf_source}
C {vsource.sym} -300 100 0 0 {name=Vlop value="dc 0 sin(0 \{lo\} {{lo_hz}})" savecurrent=false}
C {gnd.sym} -300 130 0 0 {name=l22 lab=0}
C {lab_pin.sym} -300 70 0 0 {name=l23 lab=lo_source_p}
C {res.sym} -300 0 0 0 {name=Rlop value={{lo_ohms}} m=1}
C {lab_pin.sym} -300 -30 0 0 {name=l24 lab=lo_p}
C {lab_pin.sym} -300 30 0 0 {name=l25 lab=lo_source_p}
C {vsource.sym} -200 100 0 0 {name=Vlon value="dc 0 sin(0 \{-lo\} {{lo_hz}})" savecurrent=false}
C {gnd.sym} -200 130 0 0 {name=l26 lab=0}
C {lab_pin.sym} -200 70 0 0 {name=l27 lab=lo_source_n}
C {res.sym} -200 0 0 0 {name=Rlon value={{lo_ohms}} m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l28 lab=lo_n}
C {lab_pin.sym} -200 30 0 0 {name=l29 lab=lo_source_n}
C {capa.sym} 250 -40 0 0 {name=Cifp value=0.5p m=1}
C {lab_pin.sym} 250 -70 0 0 {name=l30 lab=if_p}
C {gnd.sym} 250 -10 0 0 {name=l31 lab=0}
C {capa.sym} 350 40 0 0 {name=Cifn value=0.5p m=1}
C {lab_pin.sym} 350 10 0 0 {name=l32 lab=if_n}
C {gnd.sym} 350 70 0 0 {name=l33 lab=0}
C {code_shown.sym} -720 300 0 0 {name=control only_toplevel=false value="
* The ramps start every source at zero, and the sources of the two-tone run
* are off until it. settled = 1 starts the supplies at their levels instead.
.param mode_start = 1.2
.param settled = 0
.param tone = 0
.param lo = 0
.control
set filetype = ascii

* Operating points of both modes
op
write soa_op_demanding.raw
alterparam mode_start = 0
reset
op
write soa_op_relaxed.raw

* Start-up ramps and mode steps, as in the start-up bench with a 1.2 V mode level
tran {{tran_step}} {{t_stop}} uic
write soa_ramp_relaxed.raw
alterparam mode_start = 1.2
reset
tran {{tran_step}} {{t_stop}} uic
write soa_ramp_demanding.raw

* Two tones at the upper level from a settled operating point, demanding mode
alterparam settled = 1
alterparam tone = {{tone_amplitude}}
alterparam lo = {{lo_amplitude}}
reset
tran {{tone_step}} {{tone_stop}} 0 {{tone_step}}
write soa_two_tone.raw
.endc
"}
