v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SSB noise figure bench. RF source of {{rf_ohms}} ohm held at {{source_celsius}} C, LO running at {{lo_ghz}} GHz and {{lo_dbm}} dBm from {{lo_ohms}} ohm on each side, also held at {{source_celsius}} C, IF outputs loaded by the 0.5 pF baseband input. wesmi.noise_figure sets the mode, adds the noise sources, and writes its own analyses.} -720 -300 0 0 0.35 0.35 {}
C {vsource.sym} -700 0 0 0 {name=Vcc value="\{vdd\}" savecurrent=false}
C {isource.sym} -600 0 0 0 {name=Iref value=20u}
C {vsource.sym} -500 0 0 0 {name=Vmode value={{mode_level}} savecurrent=false}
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
C {vsource.sym} -400 100 0 0 {name=Vrf value="dc 0" savecurrent=false}
C {lab_pin.sym} -400 70 0 0 {name=l16 lab=rf_source}
C {gnd.sym} -400 130 0 0 {name=l17 lab=0}
C {res.sym} -400 0 0 0 {name=Rrf value="{{rf_ohms}} temp={{source_celsius}}" m=1}
C {lab_pin.sym} -400 -30 0 0 {name=l18 lab=rf}
C {lab_pin.sym} -400 30 0 0 {name=l19 lab=rf_source}
C {vsource.sym} -300 100 0 0 {name=Vlop value="dc 0 sin(0 {{lo_amplitude}} {{lo_hz}})" savecurrent=false}
C {lab_pin.sym} -300 70 0 0 {name=l20 lab=lo_source_p}
C {gnd.sym} -300 130 0 0 {name=l21 lab=0}
C {res.sym} -300 0 0 0 {name=Rlop value="{{lo_ohms}} temp={{source_celsius}}" m=1}
C {lab_pin.sym} -300 -30 0 0 {name=l22 lab=lo_p}
C {lab_pin.sym} -300 30 0 0 {name=l23 lab=lo_source_p}
C {vsource.sym} -200 100 0 0 {name=Vlon value="dc 0 sin(0 -{{lo_amplitude}} {{lo_hz}})" savecurrent=false}
C {lab_pin.sym} -200 70 0 0 {name=l24 lab=lo_source_n}
C {gnd.sym} -200 130 0 0 {name=l25 lab=0}
C {res.sym} -200 0 0 0 {name=Rlon value="{{lo_ohms}} temp={{source_celsius}}" m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l26 lab=lo_n}
C {lab_pin.sym} -200 30 0 0 {name=l27 lab=lo_source_n}
C {capa.sym} 250 -40 0 0 {name=Cifp value=0.5p m=1}
C {lab_pin.sym} 250 -70 0 0 {name=l28 lab=if_p}
C {gnd.sym} 250 -10 0 0 {name=l29 lab=0}
C {capa.sym} 350 40 0 0 {name=Cifn value=0.5p m=1}
C {lab_pin.sym} 350 10 0 0 {name=l30 lab=if_n}
C {gnd.sym} 350 70 0 0 {name=l31 lab=0}
