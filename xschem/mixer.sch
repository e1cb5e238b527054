v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Adaptive micromixer, SG13G2. Values in double braces come from the sizing file; the build fills them in before netlisting.} -400 -240 0 0 0.5 0.5 {}
T {Input stage: Q1 and Q4 common-base at VB, Q2 diode and Q3 mirror, two units each with their own emitter resistors R1 to R4} -400 -140 0 0 0.35 0.35 {}
T {Switching quad, two units a device as the quad primitive draws them, loads, LO coupling and bias, decoupling} -400 190 0 0 0.35 0.35 {}
T {Reference and NMOS mirrors. Both legs of the scaled mirror share one cascode, so the extra leg's drain never floats when its gate is off. The cascode bases sit at the iref pin, which the reference current raises on its own, never at VB.} -400 490 0 0 0.35 0.35 {}
T {Mode switch at the extra leg's gate, and the PMOS turnaround at VCC} -400 790 0 0 0.35 0.35 {}
T {Ground-referenced VB replica (one quarter of Q1, R1, Q2, R2) and LO common-mode replica} -400 1090 0 0 0.35 0.35 {}
C {ipin.sym} -380 -60 0 0 {name=p1 lab=rf}
C {ipin.sym} -380 -20 0 0 {name=p2 lab=lo_p}
C {ipin.sym} -380 20 0 0 {name=p3 lab=lo_n}
C {opin.sym} -300 -60 0 0 {name=p4 lab=if_p}
C {opin.sym} -300 -20 0 0 {name=p5 lab=if_n}
C {ipin.sym} -380 60 0 0 {name=p6 lab=iref}
C {ipin.sym} -380 100 0 0 {name=p7 lab=mode}
C {iopin.sym} -300 60 0 0 {name=p8 lab=vcc}
C {iopin.sym} -300 100 0 0 {name=p9 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CRF model=cap_cmim w={{c_rf_w}}u l={{c_rf_l}}u m={{c_rf_m}} spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=rf}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=input}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q1A model=npn13G2 spiceprefix=X Nx={{q_nx}}}
C {lab_pin.sym} 220 -30 0 1 {name=l3 lab=tail_a}
C {lab_pin.sym} 180 0 0 0 {name=l4 lab=vb}
C {lab_pin.sym} 220 30 0 1 {name=l5 lab=e1a}
C {lab_pin.sym} 220 0 0 1 {name=l6 lab=gnd}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1A model=rppd w={{r_core_w}}u l={{r_core_l}}u m={{r_core_m}} b=0 body=gnd spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l7 lab=e1a}
C {lab_pin.sym} 300 30 0 1 {name=l8 lab=input}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1B model=npn13G2 spiceprefix=X Nx={{q_nx}}}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=tail_a}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=vb}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=e1b}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=gnd}
C {sg13g2_pr/rppd.sym} 500 0 0 0 {name=R1B model=rppd w={{r_core_w}}u l={{r_core_l}}u m={{r_core_m}} b=0 body=gnd spiceprefix=X}
C {lab_pin.sym} 500 -30 0 1 {name=l13 lab=e1b}
C {lab_pin.sym} 500 30 0 1 {name=l14 lab=input}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q2A model=npn13G2 spiceprefix=X Nx={{q_nx}}}
C {lab_pin.sym} 620 -30 0 1 {name=l15 lab=input}
C {lab_pin.sym} 580 0 0 0 {name=l16 lab=input}
C {lab_pin.sym} 620 30 0 1 {name=l17 lab=e2a}
C {lab_pin.sym} 620 0 0 1 {name=l18 lab=gnd}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=R2A model=rppd w={{r_core_w}}u l={{r_core_l}}u m={{r_core_m}} b=0 body=gnd spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l19 lab=e2a}
C {lab_pin.sym} 700 30 0 1 {name=l20 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q2B model=npn13G2 spiceprefix=X Nx={{q_nx}}}
C {lab_pin.sym} 820 -30 0 1 {name=l21 lab=input}
C {lab_pin.sym} 780 0 0 0 {name=l22 lab=input}
C {lab_pin.sym} 820 30 0 1 {name=l23 lab=e2b}
C {lab_pin.sym} 820 0 0 1 {name=l24 lab=gnd}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R2B model=rppd w={{r_core_w}}u l={{r_core_l}}u m={{r_core_m}} b=0 body=gnd spiceprefix=X}
C {lab_pin.sym} 900 -30 0 1 {name=l25 lab=e2b}
C {lab_pin.sym} 900 30 0 1 {name=l26 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=Q3A model=npn13G2 spiceprefix=X Nx={{q_nx}}}
C {lab_pin.sym} 1020 -30 0 1 {name=l27 lab=mirror_out}
C {lab_pin.sym} 980 0 0 0 {name=l28 lab=input}
C {lab_pin.sym} 1020 30 0 1 {name=l29 lab=e3a}
C {lab_pin.sym} 1020 0 0 1 {name=l30 lab=gnd}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=R3A model=rppd w={{r_core_w}}u l={{r_core_l}}u m={{r_core_m}} b=0 body=gnd spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l31 lab=e3a}
C {lab_pin.sym} 1100 30 0 1 {name=l32 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q3B model=npn13G2 spiceprefix=X Nx={{q_nx}}}
C {lab_pin.sym} 1220 -30 0 1 {name=l33 lab=mirror_out}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=input}
C {lab_pin.sym} 1220 30 0 1 {name=l35 lab=e3b}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=gnd}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=R3B model=rppd w={{r_core_w}}u l={{r_core_l}}u m={{r_core_m}} b=0 body=gnd spiceprefix=X}
C {lab_pin.sym} 1300 -30 0 1 {name=l37 lab=e3b}
C {lab_pin.sym} 1300 30 0 1 {name=l38 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1400 0 0 0 {name=Q4A model=npn13G2 spiceprefix=X Nx={{q_nx}}}
C {lab_pin.sym} 1420 -30 0 1 {name=l39 lab=tail_b}
C {lab_pin.sym} 1380 0 0 0 {name=l40 lab=vb}
C {lab_pin.sym} 1420 30 0 1 {name=l41 lab=e4a}
C {lab_pin.sym} 1420 0 0 1 {name=l42 lab=gnd}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R4A model=rppd w={{r_core_w}}u l={{r_core_l}}u m={{r_core_m}} b=0 body=gnd spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l43 lab=e4a}
C {lab_pin.sym} 1500 30 0 1 {name=l44 lab=mirror_out}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q4B model=npn13G2 spiceprefix=X Nx={{q_nx}}}
C {lab_pin.sym} 1620 -30 0 1 {name=l45 lab=tail_b}
C {lab_pin.sym} 1580 0 0 0 {name=l46 lab=vb}
C {lab_pin.sym} 1620 30 0 1 {name=l47 lab=e4b}
C {lab_pin.sym} 1620 0 0 1 {name=l48 lab=gnd}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=R4B model=rppd w={{r_core_w}}u l={{r_core_l}}u m={{r_core_m}} b=0 body=gnd spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l49 lab=e4b}
C {lab_pin.sym} 1700 30 0 1 {name=l50 lab=mirror_out}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q5A model=npn13G2 spiceprefix=X Nx={{quad_nx}}}
C {lab_pin.sym} 20 270 0 1 {name=l51 lab=if_p}
C {lab_pin.sym} -20 300 0 0 {name=l52 lab=lo_base_p}
C {lab_pin.sym} 20 330 0 1 {name=l53 lab=tail_a}
C {lab_pin.sym} 20 300 0 1 {name=l54 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 100 300 0 0 {name=Q5B model=npn13G2 spiceprefix=X Nx={{quad_nx}}}
C {lab_pin.sym} 120 270 0 1 {name=l175 lab=if_p}
C {lab_pin.sym} 80 300 0 0 {name=l176 lab=lo_base_p}
C {lab_pin.sym} 120 330 0 1 {name=l177 lab=tail_a}
C {lab_pin.sym} 120 300 0 1 {name=l178 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 200 300 0 0 {name=Q6A model=npn13G2 spiceprefix=X Nx={{quad_nx}}}
C {lab_pin.sym} 220 270 0 1 {name=l55 lab=if_n}
C {lab_pin.sym} 180 300 0 0 {name=l56 lab=lo_base_n}
C {lab_pin.sym} 220 330 0 1 {name=l57 lab=tail_a}
C {lab_pin.sym} 220 300 0 1 {name=l58 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 300 300 0 0 {name=Q6B model=npn13G2 spiceprefix=X Nx={{quad_nx}}}
C {lab_pin.sym} 320 270 0 1 {name=l179 lab=if_n}
C {lab_pin.sym} 280 300 0 0 {name=l180 lab=lo_base_n}
C {lab_pin.sym} 320 330 0 1 {name=l181 lab=tail_a}
C {lab_pin.sym} 320 300 0 1 {name=l182 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 400 300 0 0 {name=Q7A model=npn13G2 spiceprefix=X Nx={{quad_nx}}}
C {lab_pin.sym} 420 270 0 1 {name=l59 lab=if_p}
C {lab_pin.sym} 380 300 0 0 {name=l60 lab=lo_base_n}
C {lab_pin.sym} 420 330 0 1 {name=l61 lab=tail_b}
C {lab_pin.sym} 420 300 0 1 {name=l62 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 500 300 0 0 {name=Q7B model=npn13G2 spiceprefix=X Nx={{quad_nx}}}
C {lab_pin.sym} 520 270 0 1 {name=l183 lab=if_p}
C {lab_pin.sym} 480 300 0 0 {name=l184 lab=lo_base_n}
C {lab_pin.sym} 520 330 0 1 {name=l185 lab=tail_b}
C {lab_pin.sym} 520 300 0 1 {name=l186 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 600 300 0 0 {name=Q8A model=npn13G2 spiceprefix=X Nx={{quad_nx}}}
C {lab_pin.sym} 620 270 0 1 {name=l63 lab=if_n}
C {lab_pin.sym} 580 300 0 0 {name=l64 lab=lo_base_p}
C {lab_pin.sym} 620 330 0 1 {name=l65 lab=tail_b}
C {lab_pin.sym} 620 300 0 1 {name=l66 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 700 300 0 0 {name=Q8B model=npn13G2 spiceprefix=X Nx={{quad_nx}}}
C {lab_pin.sym} 720 270 0 1 {name=l187 lab=if_n}
C {lab_pin.sym} 680 300 0 0 {name=l188 lab=lo_base_p}
C {lab_pin.sym} 720 330 0 1 {name=l189 lab=tail_b}
C {lab_pin.sym} 720 300 0 1 {name=l190 lab=gnd}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=RLPA model=rppd w={{load_w}}u l={{load_l}}u m={{load_m}} b=0 body=gnd spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l67 lab=vcc}
C {lab_pin.sym} 800 330 0 1 {name=l68 lab=load_p}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=RLPB model=rppd w={{load_w}}u l={{load_l}}u m={{load_m}} b=0 body=gnd spiceprefix=X}
C {lab_pin.sym} 900 270 0 1 {name=l69 lab=load_p}
C {lab_pin.sym} 900 330 0 1 {name=l70 lab=if_p}
C {sg13g2_pr/rppd.sym} 1000 300 0 0 {name=RLNA model=rppd w={{load_w}}u l={{load_l}}u m={{load_m}} b=0 body=gnd spiceprefix=X}
C {lab_pin.sym} 1000 270 0 1 {name=l71 lab=vcc}
C {lab_pin.sym} 1000 330 0 1 {name=l72 lab=load_n}
C {sg13g2_pr/rppd.sym} 1100 300 0 0 {name=RLNB model=rppd w={{load_w}}u l={{load_l}}u m={{load_m}} b=0 body=gnd spiceprefix=X}
C {lab_pin.sym} 1100 270 0 1 {name=l73 lab=load_n}
C {lab_pin.sym} 1100 330 0 1 {name=l74 lab=if_n}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CLOP model=cap_cmim w={{c_lo_w}}u l={{c_lo_l}}u m={{c_lo_m}} spiceprefix=X}
C {lab_pin.sym} 1200 270 0 1 {name=l75 lab=lo_p}
C {lab_pin.sym} 1200 330 0 1 {name=l76 lab=lo_base_p}
C {sg13g2_pr/cap_cmim.sym} 1300 300 0 0 {name=CLON model=cap_cmim w={{c_lo_w}}u l={{c_lo_l}}u m={{c_lo_m}} spiceprefix=X}
C {lab_pin.sym} 1300 270 0 1 {name=l77 lab=lo_n}
C {lab_pin.sym} 1300 330 0 1 {name=l78 lab=lo_base_n}
C {sg13g2_pr/rppd.sym} 1400 300 0 0 {name=RBP model=rppd w={{r_lo_bias_w}}u l={{r_lo_bias_l}}u m=1 b=0 body=gnd spiceprefix=X}
C {lab_pin.sym} 1400 270 0 1 {name=l79 lab=lo_cm}
C {lab_pin.sym} 1400 330 0 1 {name=l80 lab=lo_base_p}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=RBN model=rppd w={{r_lo_bias_w}}u l={{r_lo_bias_l}}u m=1 b=0 body=gnd spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l81 lab=lo_cm}
C {lab_pin.sym} 1500 330 0 1 {name=l82 lab=lo_base_n}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=CVB model=cap_cmim w={{c_vb_w}}u l={{c_vb_l}}u m={{c_vb_m}} spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l83 lab=vb}
C {lab_pin.sym} 1600 330 0 1 {name=l84 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 1700 300 0 0 {name=CCM model=cap_cmim w={{c_cm_w}}u l={{c_cm_l}}u m={{c_cm_m}} spiceprefix=X}
C {lab_pin.sym} 1700 270 0 1 {name=l85 lab=lo_cm}
C {lab_pin.sym} 1700 330 0 1 {name=l86 lab=gnd}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RREF model=rppd w={{r_ref_w}}u l={{r_ref_l}}u m=1 b=0 body=gnd spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l87 lab=iref}
C {lab_pin.sym} 0 630 0 1 {name=l88 lab=ref_diode}
C {sg13g2_pr/npn13G2.sym} 200 600 0 0 {name=QD model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 570 0 1 {name=l89 lab=ref_diode}
C {lab_pin.sym} 180 600 0 0 {name=l90 lab=ref_diode}
C {lab_pin.sym} 220 630 0 1 {name=l91 lab=ref_gate}
C {lab_pin.sym} 220 600 0 1 {name=l92 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=M0 model=sg13_lv_nmos w={{m0_w}}u l={{nmos_l}}u ng={{m0_ng}} m=1 spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l93 lab=ref_gate}
C {lab_pin.sym} 380 600 0 0 {name=l94 lab=ref_gate}
C {lab_pin.sym} 420 630 0 1 {name=l95 lab=gnd}
C {lab_pin.sym} 420 600 0 1 {name=l96 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M1 model=sg13_lv_nmos w={{m1_w}}u l={{nmos_l}}u ng={{m1_ng}} m=1 spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l97 lab=mirror_drain}
C {lab_pin.sym} 580 600 0 0 {name=l98 lab=ref_gate}
C {lab_pin.sym} 620 630 0 1 {name=l99 lab=gnd}
C {lab_pin.sym} 620 600 0 1 {name=l100 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 570 0 1 {name=l101 lab=pmos_gate}
C {lab_pin.sym} 780 600 0 0 {name=l102 lab=iref}
C {lab_pin.sym} 820 630 0 1 {name=l103 lab=mirror_drain}
C {lab_pin.sym} 820 600 0 1 {name=l104 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 600 0 0 {name=M2 model=sg13_lv_nmos w={{m2_w}}u l={{nmos_l}}u ng={{m2_ng}} m=1 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l105 lab=mirror_drain}
C {lab_pin.sym} 980 600 0 0 {name=l106 lab=extra_gate}
C {lab_pin.sym} 1020 630 0 1 {name=l107 lab=gnd}
C {lab_pin.sym} 1020 600 0 1 {name=l108 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=M3 model=sg13_lv_nmos w={{m3_w}}u l={{nmos_l}}u ng={{m3_ng}} m=1 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l113 lab=leg_lo_cm}
C {lab_pin.sym} 1380 600 0 0 {name=l114 lab=ref_gate}
C {lab_pin.sym} 1420 630 0 1 {name=l115 lab=gnd}
C {lab_pin.sym} 1420 600 0 1 {name=l116 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 1600 600 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 570 0 1 {name=l117 lab=pmos_gate_cm}
C {lab_pin.sym} 1580 600 0 0 {name=l118 lab=iref}
C {lab_pin.sym} 1620 630 0 1 {name=l119 lab=leg_lo_cm}
C {lab_pin.sym} 1620 600 0 1 {name=l120 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MPASS model=sg13_lv_nmos w={{switch_w}}u l={{switch_l}}u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l121 lab=ref_gate}
C {lab_pin.sym} -20 900 0 0 {name=l122 lab=mode}
C {lab_pin.sym} 20 930 0 1 {name=l123 lab=extra_gate}
C {lab_pin.sym} 20 900 0 1 {name=l124 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=MPULL model=sg13_lv_nmos w={{switch_w}}u l={{switch_l}}u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 220 870 0 1 {name=l125 lab=extra_gate}
C {lab_pin.sym} 180 900 0 0 {name=l126 lab=mode_n}
C {lab_pin.sym} 220 930 0 1 {name=l127 lab=gnd}
C {lab_pin.sym} 220 900 0 1 {name=l128 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MINVN model=sg13_lv_nmos w={{switch_w}}u l={{switch_l}}u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l129 lab=mode_n}
C {lab_pin.sym} 380 900 0 0 {name=l130 lab=mode}
C {lab_pin.sym} 420 930 0 1 {name=l131 lab=gnd}
C {lab_pin.sym} 420 900 0 1 {name=l132 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MINVP model=sg13_lv_pmos w={{switch_w}}u l={{switch_l}}u ng=1 m=1 spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l133 lab=mode_supply}
C {lab_pin.sym} 580 900 0 0 {name=l134 lab=mode}
C {lab_pin.sym} 620 930 0 1 {name=l135 lab=mode_n}
C {lab_pin.sym} 620 900 0 1 {name=l136 lab=mode_supply}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MP0 model=sg13_lv_pmos w={{mp0_w}}u l={{pmos_l}}u ng={{mp0_ng}} m=1 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l137 lab=vcc}
C {lab_pin.sym} 780 900 0 0 {name=l138 lab=pmos_gate}
C {lab_pin.sym} 820 930 0 1 {name=l139 lab=pmos_gate}
C {lab_pin.sym} 820 900 0 1 {name=l140 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MP1 model=sg13_lv_pmos w={{mp1_w}}u l={{pmos_l}}u ng={{mp1_ng}} m=1 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 1 {name=l141 lab=vcc}
C {lab_pin.sym} 980 900 0 0 {name=l142 lab=pmos_gate}
C {lab_pin.sym} 1020 930 0 1 {name=l143 lab=vb}
C {lab_pin.sym} 1020 900 0 1 {name=l144 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MP2 model=sg13_lv_pmos w={{mp2_w}}u l={{pmos_cm_l}}u ng={{mp2_ng}} m=1 spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l145 lab=vcc}
C {lab_pin.sym} 1180 900 0 0 {name=l146 lab=pmos_gate_cm}
C {lab_pin.sym} 1220 930 0 1 {name=l147 lab=pmos_gate_cm}
C {lab_pin.sym} 1220 900 0 1 {name=l148 lab=vcc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 900 0 0 {name=MP3 model=sg13_lv_pmos w={{mp3_w}}u l={{pmos_cm_l}}u ng={{mp3_ng}} m=1 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 1 {name=l149 lab=vcc}
C {lab_pin.sym} 1380 900 0 0 {name=l150 lab=pmos_gate_cm}
C {lab_pin.sym} 1420 930 0 1 {name=l151 lab=lo_cm}
C {lab_pin.sym} 1420 900 0 1 {name=l152 lab=vcc}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=QR1 model=npn13G2 spiceprefix=X Nx={{replica_nx}}}
C {lab_pin.sym} 20 1170 0 1 {name=l153 lab=vb}
C {lab_pin.sym} -20 1200 0 0 {name=l154 lab=vb}
C {lab_pin.sym} 20 1230 0 1 {name=l155 lab=replica_e1}
C {lab_pin.sym} 20 1200 0 1 {name=l156 lab=gnd}
C {sg13g2_pr/rppd.sym} 100 1200 0 0 {name=RR1 model=rppd w={{r_core_w}}u l={{r_core_l}}u m={{replica_r_m}} b=0 body=gnd spiceprefix=X}
C {lab_pin.sym} 100 1170 0 1 {name=l157 lab=replica_e1}
C {lab_pin.sym} 100 1230 0 1 {name=l158 lab=replica_mid}
C {sg13g2_pr/npn13G2.sym} 200 1200 0 0 {name=QR2 model=npn13G2 spiceprefix=X Nx={{replica_nx}}}
C {lab_pin.sym} 220 1170 0 1 {name=l159 lab=replica_mid}
C {lab_pin.sym} 180 1200 0 0 {name=l160 lab=replica_mid}
C {lab_pin.sym} 220 1230 0 1 {name=l161 lab=replica_e2}
C {lab_pin.sym} 220 1200 0 1 {name=l162 lab=gnd}
C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=RR2 model=rppd w={{r_core_w}}u l={{r_core_l}}u m={{replica_r_m}} b=0 body=gnd spiceprefix=X}
C {lab_pin.sym} 300 1170 0 1 {name=l163 lab=replica_e2}
C {lab_pin.sym} 300 1230 0 1 {name=l164 lab=gnd}
C {sg13g2_pr/rppd.sym} 500 1200 0 0 {name=RM model=rppd w={{r_cm_w}}u l={{r_cm_l}}u m=1 b=0 body=gnd spiceprefix=X}
C {lab_pin.sym} 500 1170 0 1 {name=l165 lab=lo_cm}
C {lab_pin.sym} 500 1230 0 1 {name=l166 lab=cm_diode}
C {sg13g2_pr/npn13G2.sym} 600 1200 0 0 {name=QM1 model=npn13G2 spiceprefix=X Nx={{cm_nx}}}
C {lab_pin.sym} 620 1170 0 1 {name=l167 lab=cm_diode}
C {lab_pin.sym} 580 1200 0 0 {name=l168 lab=cm_diode}
C {lab_pin.sym} 620 1230 0 1 {name=l169 lab=mode_supply}
C {lab_pin.sym} 620 1200 0 1 {name=l170 lab=gnd}
C {sg13g2_pr/npn13G2.sym} 800 1200 0 0 {name=QM2 model=npn13G2 spiceprefix=X Nx={{cm_nx}}}
C {lab_pin.sym} 820 1170 0 1 {name=l171 lab=mode_supply}
C {lab_pin.sym} 780 1200 0 0 {name=l172 lab=mode_supply}
C {lab_pin.sym} 820 1230 0 1 {name=l173 lab=gnd}
C {lab_pin.sym} 820 1200 0 1 {name=l174 lab=gnd}
