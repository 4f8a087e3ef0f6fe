v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=tankp}
C {iopin.sym} -400 -340 0 0 {name=p4 lab=tankn}
C {iopin.sym} -400 -320 0 0 {name=p5 lab=q_0}
C {iopin.sym} -400 -300 0 0 {name=p6 lab=q_1}
C {iopin.sym} -400 -280 0 0 {name=p7 lab=q_2}
C {iopin.sym} -400 -260 0 0 {name=p8 lab=icore}
C {iopin.sym} -400 -240 0 0 {name=p9 lab=ils}
T {core bias} -100 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPD l=0.5u w=34u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=icore}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=icore}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {diode for the dac current, x source 5.9x, y source 5.3x} 45 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 0 0 0 {name=MND l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 -30 0 1 {name=l5 sig_type=std_logic lab=ils}
C {lab_pin.sym} 350 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 310 0 0 0 {name=l7 sig_type=std_logic lab=ils}
C {lab_pin.sym} 350 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {diode for the 10 uA level-shift reference} 375 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 0 0 0 {name=MPC l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 30 0 1 {name=l10 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 640 0 0 0 {name=l11 sig_type=std_logic lab=icore}
C {lab_pin.sym} 680 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {1/10 of the dac current into the cascode diode} 705 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 990 0 0 0 {name=MNC l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1010 -30 0 1 {name=l13 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1010 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 970 0 0 0 {name=l15 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 1010 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {weak diode sets vcas near vgs1 + 0.15 V} 1035 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 0 0 0 {name=MNB l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -30 0 1 {name=l17 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1340 30 0 1 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 0 0 0 {name=l19 sig_type=std_logic lab=ils}
C {lab_pin.sym} 1340 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {10 uA into the y cascode diode} 1365 -45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 170 0 0 {name=MPB l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 140 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l22 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -20 170 0 0 {name=l23 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 170 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {weak diode sets the y cascode gate} 45 125 0 0 0.18 0.18 {}
T {q switch drivers} -100 280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 340 0 0 {name=IP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 310 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 370 0 1 {name=l32 sig_type=std_logic lab=s0}
C {lab_pin.sym} -20 340 0 0 {name=l33 sig_type=std_logic lab=q_0}
C {lab_pin.sym} 20 340 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {minimum inverter, the load is a static gate} 45 295 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 340 0 0 {name=IN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 310 0 1 {name=l35 sig_type=std_logic lab=s0}
C {lab_pin.sym} 350 370 0 1 {name=l36 sig_type=std_logic lab=vss}
C {lab_pin.sym} 310 340 0 0 {name=l37 sig_type=std_logic lab=q_0}
C {lab_pin.sym} 350 340 0 1 {name=l38 sig_type=std_logic lab=vss}
T {minimum inverter} 375 295 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 660 340 0 0 {name=CS0 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 660 310 0 1 {name=l39 sig_type=std_logic lab=s0}
C {lab_pin.sym} 660 370 0 1 {name=l40 sig_type=std_logic lab=vss}
T {1 pF holds the switch gate at ac ground} 705 295 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 340 0 0 {name=IP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1010 310 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1010 370 0 1 {name=l42 sig_type=std_logic lab=s1}
C {lab_pin.sym} 970 340 0 0 {name=l43 sig_type=std_logic lab=q_1}
C {lab_pin.sym} 1010 340 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {minimum inverter} 1035 295 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 340 0 0 {name=IN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 310 0 1 {name=l45 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1340 370 0 1 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 340 0 0 {name=l47 sig_type=std_logic lab=q_1}
C {lab_pin.sym} 1340 340 0 1 {name=l48 sig_type=std_logic lab=vss}
T {minimum inverter} 1365 295 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 510 0 0 {name=CS1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 0 480 0 1 {name=l49 sig_type=std_logic lab=s1}
C {lab_pin.sym} 0 540 0 1 {name=l50 sig_type=std_logic lab=vss}
T {1 pF holds the switch gate at ac ground} 45 465 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 510 0 0 {name=IP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 350 480 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350 540 0 1 {name=l52 sig_type=std_logic lab=s2}
C {lab_pin.sym} 310 510 0 0 {name=l53 sig_type=std_logic lab=q_2}
C {lab_pin.sym} 350 510 0 1 {name=l54 sig_type=std_logic lab=vdd}
T {minimum inverter} 375 465 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 510 0 0 {name=IN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 480 0 1 {name=l55 sig_type=std_logic lab=s2}
C {lab_pin.sym} 680 540 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 510 0 0 {name=l57 sig_type=std_logic lab=q_2}
C {lab_pin.sym} 680 510 0 1 {name=l58 sig_type=std_logic lab=vss}
T {minimum inverter} 705 465 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 990 510 0 0 {name=CS2 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
C {lab_pin.sym} 990 480 0 1 {name=l59 sig_type=std_logic lab=s2}
C {lab_pin.sym} 990 540 0 1 {name=l60 sig_type=std_logic lab=vss}
T {1 pF holds the switch gate at ac ground} 1035 465 0 0 0.18 0.18 {}
T {positive side} -100 620 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 680 0 0 {name=MXP l=0.5u w=200u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 650 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 710 0 1 {name=l62 sig_type=std_logic lab=tankp}
C {lab_pin.sym} -20 680 0 0 {name=l63 sig_type=std_logic lab=icore}
C {lab_pin.sym} 20 680 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {tank source, 5x the diode, long for low gds at x} 45 635 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 680 0 0 {name=MY1P l=0.5u w=180u ng=45 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 350 650 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350 710 0 1 {name=l66 sig_type=std_logic lab=ymp}
C {lab_pin.sym} 310 680 0 0 {name=l67 sig_type=std_logic lab=icore}
C {lab_pin.sym} 350 680 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {y source, 4.5x the diode} 375 635 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 680 0 0 {name=MY2P l=0.3u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 650 0 1 {name=l69 sig_type=std_logic lab=ymp}
C {lab_pin.sym} 680 710 0 1 {name=l70 sig_type=std_logic lab=yp}
C {lab_pin.sym} 640 680 0 0 {name=l71 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 680 680 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {y cascode keeps the y conductance low} 705 635 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 680 0 0 {name=M2P l=0.13u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1010 650 0 1 {name=l73 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 1010 710 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 970 680 0 0 {name=l75 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1010 680 0 1 {name=l76 sig_type=std_logic lab=tankp}
T {gm2 about 4 mS, wide for a low vsg so y keeps headroom} 1035 635 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 680 0 0 {name=M1P l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 650 0 1 {name=l77 sig_type=std_logic lab=wp}
C {lab_pin.sym} 1340 710 0 1 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 680 0 0 {name=l79 sig_type=std_logic lab=g1p}
C {lab_pin.sym} 1340 680 0 1 {name=l80 sig_type=std_logic lab=vss}
T {gm1 about 4 mS, short to keep the gate load small} 1365 635 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=M1CP l=0.3u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l81 sig_type=std_logic lab=yp}
C {lab_pin.sym} 20 880 0 1 {name=l82 sig_type=std_logic lab=wp}
C {lab_pin.sym} -20 850 0 0 {name=l83 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 850 0 1 {name=l84 sig_type=std_logic lab=vss}
T {cascode, y weighs 13x at x} 45 805 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 850 0 0 {name=MLSP l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 820 0 1 {name=l85 sig_type=std_logic lab=g1p}
C {lab_pin.sym} 350 880 0 1 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 310 850 0 0 {name=l87 sig_type=std_logic lab=ils}
C {lab_pin.sym} 350 850 0 1 {name=l88 sig_type=std_logic lab=vss}
T {20 uA level-shift sink} 375 805 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 660 850 0 0 {name=RAP w=0.5u l=31.84u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 820 0 1 {name=l89 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 660 880 0 1 {name=l90 sig_type=std_logic lab=g1p}
T {16.5 kOhm, 0.33 V at 20 uA, x below 0.87 V at ss_hot} 705 805 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 990 850 0 0 {name=CLSP model=cap_cmim w=44u l=44u m=1 spiceprefix=X}
C {lab_pin.sym} 990 820 0 1 {name=l91 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 990 880 0 1 {name=l92 sig_type=std_logic lab=g1p}
T {bypass, v(g1)/v(x) above 0.93} 1035 805 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1320 850 0 0 {name=CTP model=cap_cmim w=31u l=31u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 820 0 1 {name=l93 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 1320 880 0 1 {name=l94 sig_type=std_logic lab=vss}
T {tank capacitance with the device loads sets f0} 1365 805 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1020 0 0 {name=C1P model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 990 0 1 {name=l95 sig_type=std_logic lab=zp}
C {lab_pin.sym} 0 1050 0 1 {name=l96 sig_type=std_logic lab=vss}
T {c1, large against y for low rf noise} 45 975 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 330 1020 0 0 {name=RBP w=2u l=12.92u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 330 990 0 1 {name=l97 sig_type=std_logic lab=yp}
C {lab_pin.sym} 330 1050 0 1 {name=l98 sig_type=std_logic lab=zp}
T {rf base, 1.71 kOhm, the whole rf at q = 7, which keeps q = 7 damped at ff, -20 C with wcs passives} 375 975 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 660 1020 0 0 {name=R1P w=0.5u l=8.72u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 990 0 1 {name=l99 sig_type=std_logic lab=yp}
C {lab_pin.sym} 660 1050 0 1 {name=l100 sig_type=std_logic lab=a1p}
T {35 uS branch in rhigh, short so its own capacitance stays small} 705 975 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 990 1020 0 0 {name=R2P w=0.5u l=4.31u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 990 990 0 1 {name=l101 sig_type=std_logic lab=yp}
C {lab_pin.sym} 990 1050 0 1 {name=l102 sig_type=std_logic lab=a2p}
T {70 uS branch in rhigh, short so its own capacitance stays small} 1035 975 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1320 1020 0 0 {name=R4P w=0.5u l=2.11u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 990 0 1 {name=l103 sig_type=std_logic lab=yp}
C {lab_pin.sym} 1320 1050 0 1 {name=l104 sig_type=std_logic lab=a4p}
T {140 uS branch in rhigh, short so its own capacitance stays small} 1365 975 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1190 0 0 {name=W1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1160 0 1 {name=l105 sig_type=std_logic lab=a1p}
C {lab_pin.sym} 20 1220 0 1 {name=l106 sig_type=std_logic lab=zp}
C {lab_pin.sym} -20 1190 0 0 {name=l107 sig_type=std_logic lab=s0}
C {lab_pin.sym} 20 1190 0 1 {name=l108 sig_type=std_logic lab=vss}
T {2u fingers, one per unit branch, so ron keeps one share} 45 1145 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 1190 0 0 {name=W2P l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 1160 0 1 {name=l109 sig_type=std_logic lab=a2p}
C {lab_pin.sym} 350 1220 0 1 {name=l110 sig_type=std_logic lab=zp}
C {lab_pin.sym} 310 1190 0 0 {name=l111 sig_type=std_logic lab=s1}
C {lab_pin.sym} 350 1190 0 1 {name=l112 sig_type=std_logic lab=vss}
T {width follows the branch} 375 1145 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 1190 0 0 {name=W4P l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1160 0 1 {name=l113 sig_type=std_logic lab=a4p}
C {lab_pin.sym} 680 1220 0 1 {name=l114 sig_type=std_logic lab=zp}
C {lab_pin.sym} 640 1190 0 0 {name=l115 sig_type=std_logic lab=s2}
C {lab_pin.sym} 680 1190 0 1 {name=l116 sig_type=std_logic lab=vss}
T {width follows the branch} 705 1145 0 0 0.18 0.18 {}
T {negative side} -100 1470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1530 0 0 {name=MXN l=0.5u w=200u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1500 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1560 0 1 {name=l126 sig_type=std_logic lab=tankn}
C {lab_pin.sym} -20 1530 0 0 {name=l127 sig_type=std_logic lab=icore}
C {lab_pin.sym} 20 1530 0 1 {name=l128 sig_type=std_logic lab=vdd}
T {tank source, 5x the diode, long for low gds at x} 45 1485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 330 1530 0 0 {name=MY1N l=0.5u w=180u ng=45 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 350 1500 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 350 1560 0 1 {name=l130 sig_type=std_logic lab=ymn}
C {lab_pin.sym} 310 1530 0 0 {name=l131 sig_type=std_logic lab=icore}
C {lab_pin.sym} 350 1530 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {y source, 4.5x the diode} 375 1485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 1530 0 0 {name=MY2N l=0.3u w=100u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1500 0 1 {name=l133 sig_type=std_logic lab=ymn}
C {lab_pin.sym} 680 1560 0 1 {name=l134 sig_type=std_logic lab=yn}
C {lab_pin.sym} 640 1530 0 0 {name=l135 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 680 1530 0 1 {name=l136 sig_type=std_logic lab=vdd}
T {y cascode keeps the y conductance low} 705 1485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 990 1530 0 0 {name=M2N l=0.13u w=200u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1010 1500 0 1 {name=l137 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1010 1560 0 1 {name=l138 sig_type=std_logic lab=vss}
C {lab_pin.sym} 970 1530 0 0 {name=l139 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1010 1530 0 1 {name=l140 sig_type=std_logic lab=tankn}
T {gm2 about 4 mS, wide for a low vsg so y keeps headroom} 1035 1485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 1530 0 0 {name=M1N l=0.13u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1500 0 1 {name=l141 sig_type=std_logic lab=wn}
C {lab_pin.sym} 1340 1560 0 1 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 1530 0 0 {name=l143 sig_type=std_logic lab=g1n}
C {lab_pin.sym} 1340 1530 0 1 {name=l144 sig_type=std_logic lab=vss}
T {gm1 about 4 mS, short to keep the gate load small} 1365 1485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=M1CN l=0.3u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l145 sig_type=std_logic lab=yn}
C {lab_pin.sym} 20 1730 0 1 {name=l146 sig_type=std_logic lab=wn}
C {lab_pin.sym} -20 1700 0 0 {name=l147 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 20 1700 0 1 {name=l148 sig_type=std_logic lab=vss}
T {cascode, y weighs 13x at x} 45 1655 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 1700 0 0 {name=MLSN l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 1670 0 1 {name=l149 sig_type=std_logic lab=g1n}
C {lab_pin.sym} 350 1730 0 1 {name=l150 sig_type=std_logic lab=vss}
C {lab_pin.sym} 310 1700 0 0 {name=l151 sig_type=std_logic lab=ils}
C {lab_pin.sym} 350 1700 0 1 {name=l152 sig_type=std_logic lab=vss}
T {20 uA level-shift sink} 375 1655 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 660 1700 0 0 {name=RAN w=0.5u l=31.84u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 1670 0 1 {name=l153 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 660 1730 0 1 {name=l154 sig_type=std_logic lab=g1n}
T {16.5 kOhm, 0.33 V at 20 uA, x below 0.87 V at ss_hot} 705 1655 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 990 1700 0 0 {name=CLSN model=cap_cmim w=44u l=44u m=1 spiceprefix=X}
C {lab_pin.sym} 990 1670 0 1 {name=l155 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 990 1730 0 1 {name=l156 sig_type=std_logic lab=g1n}
T {bypass, v(g1)/v(x) above 0.93} 1035 1655 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1320 1700 0 0 {name=CTN model=cap_cmim w=31u l=31u m=1 spiceprefix=X}
C {lab_pin.sym} 1320 1670 0 1 {name=l157 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 1320 1730 0 1 {name=l158 sig_type=std_logic lab=vss}
T {tank capacitance with the device loads sets f0} 1365 1655 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1870 0 0 {name=C1N model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1840 0 1 {name=l159 sig_type=std_logic lab=zn}
C {lab_pin.sym} 0 1900 0 1 {name=l160 sig_type=std_logic lab=vss}
T {c1, large against y for low rf noise} 45 1825 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 330 1870 0 0 {name=RBN w=2u l=12.92u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 330 1840 0 1 {name=l161 sig_type=std_logic lab=yn}
C {lab_pin.sym} 330 1900 0 1 {name=l162 sig_type=std_logic lab=zn}
T {rf base, 1.71 kOhm, the whole rf at q = 7, which keeps q = 7 damped at ff, -20 C with wcs passives} 375 1825 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 660 1870 0 0 {name=R1N w=0.5u l=8.72u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 1840 0 1 {name=l163 sig_type=std_logic lab=yn}
C {lab_pin.sym} 660 1900 0 1 {name=l164 sig_type=std_logic lab=a1n}
T {35 uS branch in rhigh, short so its own capacitance stays small} 705 1825 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 990 1870 0 0 {name=R2N w=0.5u l=4.31u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 990 1840 0 1 {name=l165 sig_type=std_logic lab=yn}
C {lab_pin.sym} 990 1900 0 1 {name=l166 sig_type=std_logic lab=a2n}
T {70 uS branch in rhigh, short so its own capacitance stays small} 1035 1825 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1320 1870 0 0 {name=R4N w=0.5u l=2.11u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 1840 0 1 {name=l167 sig_type=std_logic lab=yn}
C {lab_pin.sym} 1320 1900 0 1 {name=l168 sig_type=std_logic lab=a4n}
T {140 uS branch in rhigh, short so its own capacitance stays small} 1365 1825 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2040 0 0 {name=W1N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l169 sig_type=std_logic lab=a1n}
C {lab_pin.sym} 20 2070 0 1 {name=l170 sig_type=std_logic lab=zn}
C {lab_pin.sym} -20 2040 0 0 {name=l171 sig_type=std_logic lab=s0}
C {lab_pin.sym} 20 2040 0 1 {name=l172 sig_type=std_logic lab=vss}
T {2u fingers, one per unit branch, so ron keeps one share} 45 1995 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 330 2040 0 0 {name=W2N l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 350 2010 0 1 {name=l173 sig_type=std_logic lab=a2n}
C {lab_pin.sym} 350 2070 0 1 {name=l174 sig_type=std_logic lab=zn}
C {lab_pin.sym} 310 2040 0 0 {name=l175 sig_type=std_logic lab=s1}
C {lab_pin.sym} 350 2040 0 1 {name=l176 sig_type=std_logic lab=vss}
T {width follows the branch} 375 1995 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 660 2040 0 0 {name=W4N l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2010 0 1 {name=l177 sig_type=std_logic lab=a4n}
C {lab_pin.sym} 680 2070 0 1 {name=l178 sig_type=std_logic lab=zn}
C {lab_pin.sym} 640 2040 0 0 {name=l179 sig_type=std_logic lab=s2}
C {lab_pin.sym} 680 2040 0 1 {name=l180 sig_type=std_logic lab=vss}
T {width follows the branch} 705 1995 0 0 0.18 0.18 {}
