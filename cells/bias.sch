v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {mirror} 0 -300 0 0 0.4 0.4 {}
T {core} 0 -90 0 0 0.4 0.4 {}
T {start-up} 0 220 0 0 0.4 0.4 {}
T {wire loads} 600 220 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p_loop_out lab=loop_out}
C {iopin.sym} -400 -310 0 0 {name=p_loop_in lab=loop_in}
C {iopin.sym} -400 -280 0 0 {name=p_ib_gm lab=ib_gm}
C {iopin.sym} -400 -250 0 0 {name=p_ib_buf lab=ib_buf}
C {iopin.sym} -400 -220 0 0 {name=p_ib_dac lab=ib_dac}
C {iopin.sym} -400 -190 0 0 {name=p_ib_ls lab=ib_ls}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3 w=32u l=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=loop_out}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=vdd}
T {loop side of the mirror, l=4u on every mirror device for output resistance} -40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=M4 w=32u l=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=l15 lab=pg}
C {lab_pin.sym} 220 -170 0 1 {name=l16 lab=pg}
C {lab_pin.sym} 220 -200 0 1 {name=l17 lab=vdd}
T {pg diode, 32u/4u keeps vsd near 0.5 v} 160 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M5 w=32u l=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l20 lab=pg}
C {lab_pin.sym} 420 -170 0 1 {name=l21 lab=ib_gm}
C {lab_pin.sym} 420 -200 0 1 {name=l22 lab=vdd}
T {10 uA to gm_in} 360 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -200 0 0 {name=M6 w=32u l=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -230 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 540 -200 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 580 -170 0 1 {name=l26 lab=ib_buf}
C {lab_pin.sym} 580 -200 0 1 {name=l27 lab=vdd}
T {10 uA to the buffer} 520 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -200 0 0 {name=M7 w=32u l=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 700 -200 0 0 {name=l30 lab=pg}
C {lab_pin.sym} 740 -170 0 1 {name=l31 lab=ib_dac}
C {lab_pin.sym} 740 -200 0 1 {name=l32 lab=vdd}
T {10 uA to the f0 dac} 680 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -200 0 0 {name=M8 w=32u l=4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 900 -230 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 860 -200 0 0 {name=l35 lab=pg}
C {lab_pin.sym} 900 -170 0 1 {name=l36 lab=ib_ls}
C {lab_pin.sym} 900 -200 0 1 {name=l37 lab=vdd}
T {10 uA to the level shift} 840 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l39 lab=loop_out}
C {lab_pin.sym} -20 0 0 0 {name=l40 lab=loop_out}
C {lab_pin.sym} 20 30 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l42 lab=vss}
T {unit device of the k = 8 pair} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M2_1 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l44 lab=pg}
C {lab_pin.sym} 180 0 0 0 {name=l45 lab=loop_in}
C {lab_pin.sym} 220 30 0 1 {name=l46 lab=nr}
C {lab_pin.sym} 220 0 0 1 {name=l47 lab=vss}
T {eight units repeated for matching} 160 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=M2_2 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 340 -30 0 1 {name=l49 lab=pg}
C {lab_pin.sym} 300 0 0 0 {name=l50 lab=loop_in}
C {lab_pin.sym} 340 30 0 1 {name=l51 lab=nr}
C {lab_pin.sym} 340 0 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 0 0 0 {name=M2_3 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 460 -30 0 1 {name=l54 lab=pg}
C {lab_pin.sym} 420 0 0 0 {name=l55 lab=loop_in}
C {lab_pin.sym} 460 30 0 1 {name=l56 lab=nr}
C {lab_pin.sym} 460 0 0 1 {name=l57 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=M2_4 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l59 lab=pg}
C {lab_pin.sym} 540 0 0 0 {name=l60 lab=loop_in}
C {lab_pin.sym} 580 30 0 1 {name=l61 lab=nr}
C {lab_pin.sym} 580 0 0 1 {name=l62 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 0 0 0 {name=M2_5 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l64 lab=pg}
C {lab_pin.sym} 660 0 0 0 {name=l65 lab=loop_in}
C {lab_pin.sym} 700 30 0 1 {name=l66 lab=nr}
C {lab_pin.sym} 700 0 0 1 {name=l67 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M2_6 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l69 lab=pg}
C {lab_pin.sym} 780 0 0 0 {name=l70 lab=loop_in}
C {lab_pin.sym} 820 30 0 1 {name=l71 lab=nr}
C {lab_pin.sym} 820 0 0 1 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 0 0 0 {name=M2_7 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 -30 0 1 {name=l74 lab=pg}
C {lab_pin.sym} 900 0 0 0 {name=l75 lab=loop_in}
C {lab_pin.sym} 940 30 0 1 {name=l76 lab=nr}
C {lab_pin.sym} 940 0 0 1 {name=l77 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M2_8 w=4u l=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l79 lab=pg}
C {lab_pin.sym} 1020 0 0 0 {name=l80 lab=loop_in}
C {lab_pin.sym} 1060 30 0 1 {name=l81 lab=nr}
C {lab_pin.sym} 1060 0 0 1 {name=l82 lab=vss}
C {sg13g2_pr/rppd.sym} 200 150 0 0 {name=R1 w=1u l=50.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 120 0 0 {name=l84 lab=nr}
C {lab_pin.sym} 200 180 0 0 {name=l85 lab=vss}
T {sets 10 uA at tt with the 4u mirror} 160 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M13 w=0.15u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l88 lab=vss}
C {lab_pin.sym} 20 330 0 1 {name=l89 lab=st}
C {lab_pin.sym} 20 300 0 1 {name=l90 lab=vdd}
T {weak pull-up that m14 overcomes once the loop runs} -40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 300 0 0 {name=M14 w=1u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 270 0 1 {name=l92 lab=st}
C {lab_pin.sym} 130 300 0 0 {name=l93 lab=loop_out}
C {lab_pin.sym} 170 330 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 170 300 0 1 {name=l95 lab=vss}
T {releases the kick once loop_out rises} 110 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M15 w=0.5u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l97 lab=pg}
C {lab_pin.sym} 280 300 0 0 {name=l98 lab=st}
C {lab_pin.sym} 320 330 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l100 lab=vss}
T {pulls pg down from the zero-current state} 260 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l102 lab=pg}
C {lab_pin.sym} 600 330 0 0 {name=l103 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 680 300 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 680 270 0 0 {name=l105 lab=loop_out}
C {lab_pin.sym} 680 330 0 0 {name=l106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 760 300 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 760 270 0 0 {name=l108 lab=loop_in}
C {lab_pin.sym} 760 330 0 0 {name=l109 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 300 0 0 {name=C4 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 840 270 0 0 {name=l111 lab=ib_gm}
C {lab_pin.sym} 840 330 0 0 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 920 300 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l114 lab=ib_buf}
C {lab_pin.sym} 920 330 0 0 {name=l115 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 300 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l117 lab=ib_dac}
C {lab_pin.sym} 1000 330 0 0 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1080 300 0 0 {name=C7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1080 270 0 0 {name=l120 lab=ib_ls}
C {lab_pin.sym} 1080 330 0 0 {name=l121 lab=vss}
