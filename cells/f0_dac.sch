v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {reference diode, ten units take the 10 uA reference} 0 320 0 0 0.4 0.4 {}
T {legs: one mirror and one switch per unit} 0 -60 0 0 0.4 0.4 {}
T {27 base units: fast, 1.32 V, 85 C lies above code 0 and ss_cold below code 30} 0 -100 0 0 0.3 0.3 {}
T {8u mirrors for matching at 1 uA, 0.5u switches carry no gain error} 0 -130 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -370 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 -340 0 0 {name=p_iref lab=iref}
C {iopin.sym} -400 -310 0 0 {name=p_f0_0 lab=f0_0}
C {iopin.sym} -400 -280 0 0 {name=p_f0_1 lab=f0_1}
C {iopin.sym} -400 -250 0 0 {name=p_f0_2 lab=f0_2}
C {iopin.sym} -400 -220 0 0 {name=p_f0_3 lab=f0_3}
C {iopin.sym} -400 -190 0 0 {name=p_f0_4 lab=f0_4}
C {iopin.sym} -400 -160 0 0 {name=p_iout lab=iout}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MD1 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l10 lab=iref}
C {lab_pin.sym} -20 400 0 0 {name=l11 lab=iref}
C {lab_pin.sym} 20 430 0 1 {name=l12 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l13 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=MD2 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 370 0 1 {name=l15 lab=iref}
C {lab_pin.sym} 80 400 0 0 {name=l16 lab=iref}
C {lab_pin.sym} 120 430 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 120 400 0 1 {name=l18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=MD3 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=l20 lab=iref}
C {lab_pin.sym} 180 400 0 0 {name=l21 lab=iref}
C {lab_pin.sym} 220 430 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MD4 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l25 lab=iref}
C {lab_pin.sym} 280 400 0 0 {name=l26 lab=iref}
C {lab_pin.sym} 320 430 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MD5 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l30 lab=iref}
C {lab_pin.sym} 380 400 0 0 {name=l31 lab=iref}
C {lab_pin.sym} 420 430 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l33 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=MD6 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l35 lab=iref}
C {lab_pin.sym} 480 400 0 0 {name=l36 lab=iref}
C {lab_pin.sym} 520 430 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l38 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MD7 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=l40 lab=iref}
C {lab_pin.sym} 580 400 0 0 {name=l41 lab=iref}
C {lab_pin.sym} 620 430 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 400 0 0 {name=MD8 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l45 lab=iref}
C {lab_pin.sym} 680 400 0 0 {name=l46 lab=iref}
C {lab_pin.sym} 720 430 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 720 400 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MD9 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l50 lab=iref}
C {lab_pin.sym} 780 400 0 0 {name=l51 lab=iref}
C {lab_pin.sym} 820 430 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l53 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=MD10 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l55 lab=iref}
C {lab_pin.sym} 880 400 0 0 {name=l56 lab=iref}
C {lab_pin.sym} 920 430 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MM_base_1 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l60 lab=leg_base}
C {lab_pin.sym} -20 100 0 0 {name=l61 lab=iref}
C {lab_pin.sym} 20 130 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 20 100 0 1 {name=l63 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MS_base_1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l65 lab=iout}
C {lab_pin.sym} -20 0 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l67 lab=leg_base}
C {lab_pin.sym} 20 0 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MM_base_2 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l70 lab=leg_base}
C {lab_pin.sym} 80 100 0 0 {name=l71 lab=iref}
C {lab_pin.sym} 120 130 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l73 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 0 0 0 {name=MS_base_2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -30 0 1 {name=l75 lab=iout}
C {lab_pin.sym} 80 0 0 0 {name=l76 lab=vdd}
C {lab_pin.sym} 120 30 0 1 {name=l77 lab=leg_base}
C {lab_pin.sym} 120 0 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MM_base_3 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=l80 lab=leg_base}
C {lab_pin.sym} 180 100 0 0 {name=l81 lab=iref}
C {lab_pin.sym} 220 130 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=l83 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MS_base_3 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l85 lab=iout}
C {lab_pin.sym} 180 0 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 220 30 0 1 {name=l87 lab=leg_base}
C {lab_pin.sym} 220 0 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MM_base_4 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 1 {name=l90 lab=leg_base}
C {lab_pin.sym} 280 100 0 0 {name=l91 lab=iref}
C {lab_pin.sym} 320 130 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 320 100 0 1 {name=l93 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MS_base_4 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l95 lab=iout}
C {lab_pin.sym} 280 0 0 0 {name=l96 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l97 lab=leg_base}
C {lab_pin.sym} 320 0 0 1 {name=l98 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MM_base_5 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l100 lab=leg_base}
C {lab_pin.sym} 380 100 0 0 {name=l101 lab=iref}
C {lab_pin.sym} 420 130 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l103 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MS_base_5 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l105 lab=iout}
C {lab_pin.sym} 380 0 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l107 lab=leg_base}
C {lab_pin.sym} 420 0 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MM_base_6 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 70 0 1 {name=l110 lab=leg_base}
C {lab_pin.sym} 480 100 0 0 {name=l111 lab=iref}
C {lab_pin.sym} 520 130 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 520 100 0 1 {name=l113 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=MS_base_6 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l115 lab=iout}
C {lab_pin.sym} 480 0 0 0 {name=l116 lab=vdd}
C {lab_pin.sym} 520 30 0 1 {name=l117 lab=leg_base}
C {lab_pin.sym} 520 0 0 1 {name=l118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MM_base_7 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l120 lab=leg_base}
C {lab_pin.sym} 580 100 0 0 {name=l121 lab=iref}
C {lab_pin.sym} 620 130 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=l123 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MS_base_7 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l125 lab=iout}
C {lab_pin.sym} 580 0 0 0 {name=l126 lab=vdd}
C {lab_pin.sym} 620 30 0 1 {name=l127 lab=leg_base}
C {lab_pin.sym} 620 0 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MM_base_8 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l130 lab=leg_base}
C {lab_pin.sym} 680 100 0 0 {name=l131 lab=iref}
C {lab_pin.sym} 720 130 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l133 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MS_base_8 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l135 lab=iout}
C {lab_pin.sym} 680 0 0 0 {name=l136 lab=vdd}
C {lab_pin.sym} 720 30 0 1 {name=l137 lab=leg_base}
C {lab_pin.sym} 720 0 0 1 {name=l138 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MM_base_9 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l140 lab=leg_base}
C {lab_pin.sym} 780 100 0 0 {name=l141 lab=iref}
C {lab_pin.sym} 820 130 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l143 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MS_base_9 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l145 lab=iout}
C {lab_pin.sym} 780 0 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l147 lab=leg_base}
C {lab_pin.sym} 820 0 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MM_base_10 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l150 lab=leg_base}
C {lab_pin.sym} 880 100 0 0 {name=l151 lab=iref}
C {lab_pin.sym} 920 130 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 920 100 0 1 {name=l153 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MS_base_10 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l155 lab=iout}
C {lab_pin.sym} 880 0 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l157 lab=leg_base}
C {lab_pin.sym} 920 0 0 1 {name=l158 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MM_base_11 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l160 lab=leg_base}
C {lab_pin.sym} 980 100 0 0 {name=l161 lab=iref}
C {lab_pin.sym} 1020 130 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=l163 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MS_base_11 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l165 lab=iout}
C {lab_pin.sym} 980 0 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l167 lab=leg_base}
C {lab_pin.sym} 1020 0 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MM_base_12 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 70 0 1 {name=l170 lab=leg_base}
C {lab_pin.sym} 1080 100 0 0 {name=l171 lab=iref}
C {lab_pin.sym} 1120 130 0 1 {name=l172 lab=vss}
C {lab_pin.sym} 1120 100 0 1 {name=l173 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MS_base_12 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l175 lab=iout}
C {lab_pin.sym} 1080 0 0 0 {name=l176 lab=vdd}
C {lab_pin.sym} 1120 30 0 1 {name=l177 lab=leg_base}
C {lab_pin.sym} 1120 0 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MM_base_13 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l180 lab=leg_base}
C {lab_pin.sym} 1180 100 0 0 {name=l181 lab=iref}
C {lab_pin.sym} 1220 130 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=l183 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MS_base_13 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l185 lab=iout}
C {lab_pin.sym} 1180 0 0 0 {name=l186 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l187 lab=leg_base}
C {lab_pin.sym} 1220 0 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=MM_base_14 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l190 lab=leg_base}
C {lab_pin.sym} 1280 100 0 0 {name=l191 lab=iref}
C {lab_pin.sym} 1320 130 0 1 {name=l192 lab=vss}
C {lab_pin.sym} 1320 100 0 1 {name=l193 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MS_base_14 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l195 lab=iout}
C {lab_pin.sym} 1280 0 0 0 {name=l196 lab=vdd}
C {lab_pin.sym} 1320 30 0 1 {name=l197 lab=leg_base}
C {lab_pin.sym} 1320 0 0 1 {name=l198 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MM_base_15 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=l200 lab=leg_base}
C {lab_pin.sym} 1380 100 0 0 {name=l201 lab=iref}
C {lab_pin.sym} 1420 130 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=l203 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MS_base_15 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l205 lab=iout}
C {lab_pin.sym} 1380 0 0 0 {name=l206 lab=vdd}
C {lab_pin.sym} 1420 30 0 1 {name=l207 lab=leg_base}
C {lab_pin.sym} 1420 0 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 100 0 0 {name=MM_base_16 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 1 {name=l210 lab=leg_base}
C {lab_pin.sym} 1480 100 0 0 {name=l211 lab=iref}
C {lab_pin.sym} 1520 130 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 1520 100 0 1 {name=l213 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=MS_base_16 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l215 lab=iout}
C {lab_pin.sym} 1480 0 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 1520 30 0 1 {name=l217 lab=leg_base}
C {lab_pin.sym} 1520 0 0 1 {name=l218 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MM_base_17 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=l220 lab=leg_base}
C {lab_pin.sym} 1580 100 0 0 {name=l221 lab=iref}
C {lab_pin.sym} 1620 130 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 1620 100 0 1 {name=l223 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=MS_base_17 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l225 lab=iout}
C {lab_pin.sym} 1580 0 0 0 {name=l226 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l227 lab=leg_base}
C {lab_pin.sym} 1620 0 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=MM_base_18 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l230 lab=leg_base}
C {lab_pin.sym} 1680 100 0 0 {name=l231 lab=iref}
C {lab_pin.sym} 1720 130 0 1 {name=l232 lab=vss}
C {lab_pin.sym} 1720 100 0 1 {name=l233 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MS_base_18 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l235 lab=iout}
C {lab_pin.sym} 1680 0 0 0 {name=l236 lab=vdd}
C {lab_pin.sym} 1720 30 0 1 {name=l237 lab=leg_base}
C {lab_pin.sym} 1720 0 0 1 {name=l238 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MM_base_19 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=l240 lab=leg_base}
C {lab_pin.sym} 1780 100 0 0 {name=l241 lab=iref}
C {lab_pin.sym} 1820 130 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 1820 100 0 1 {name=l243 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MS_base_19 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l245 lab=iout}
C {lab_pin.sym} 1780 0 0 0 {name=l246 lab=vdd}
C {lab_pin.sym} 1820 30 0 1 {name=l247 lab=leg_base}
C {lab_pin.sym} 1820 0 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 100 0 0 {name=MM_base_20 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 70 0 1 {name=l250 lab=leg_base}
C {lab_pin.sym} 1880 100 0 0 {name=l251 lab=iref}
C {lab_pin.sym} 1920 130 0 1 {name=l252 lab=vss}
C {lab_pin.sym} 1920 100 0 1 {name=l253 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=MS_base_20 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 1 {name=l255 lab=iout}
C {lab_pin.sym} 1880 0 0 0 {name=l256 lab=vdd}
C {lab_pin.sym} 1920 30 0 1 {name=l257 lab=leg_base}
C {lab_pin.sym} 1920 0 0 1 {name=l258 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MM_base_21 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l260 lab=leg_base}
C {lab_pin.sym} 1980 100 0 0 {name=l261 lab=iref}
C {lab_pin.sym} 2020 130 0 1 {name=l262 lab=vss}
C {lab_pin.sym} 2020 100 0 1 {name=l263 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MS_base_21 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l265 lab=iout}
C {lab_pin.sym} 1980 0 0 0 {name=l266 lab=vdd}
C {lab_pin.sym} 2020 30 0 1 {name=l267 lab=leg_base}
C {lab_pin.sym} 2020 0 0 1 {name=l268 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=MM_base_22 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 1 {name=l270 lab=leg_base}
C {lab_pin.sym} 2080 100 0 0 {name=l271 lab=iref}
C {lab_pin.sym} 2120 130 0 1 {name=l272 lab=vss}
C {lab_pin.sym} 2120 100 0 1 {name=l273 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MS_base_22 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l275 lab=iout}
C {lab_pin.sym} 2080 0 0 0 {name=l276 lab=vdd}
C {lab_pin.sym} 2120 30 0 1 {name=l277 lab=leg_base}
C {lab_pin.sym} 2120 0 0 1 {name=l278 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=MM_base_23 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=l280 lab=leg_base}
C {lab_pin.sym} 2180 100 0 0 {name=l281 lab=iref}
C {lab_pin.sym} 2220 130 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 2220 100 0 1 {name=l283 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MS_base_23 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=l285 lab=iout}
C {lab_pin.sym} 2180 0 0 0 {name=l286 lab=vdd}
C {lab_pin.sym} 2220 30 0 1 {name=l287 lab=leg_base}
C {lab_pin.sym} 2220 0 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 100 0 0 {name=MM_base_24 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 1 {name=l290 lab=leg_base}
C {lab_pin.sym} 2280 100 0 0 {name=l291 lab=iref}
C {lab_pin.sym} 2320 130 0 1 {name=l292 lab=vss}
C {lab_pin.sym} 2320 100 0 1 {name=l293 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 0 0 0 {name=MS_base_24 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l295 lab=iout}
C {lab_pin.sym} 2280 0 0 0 {name=l296 lab=vdd}
C {lab_pin.sym} 2320 30 0 1 {name=l297 lab=leg_base}
C {lab_pin.sym} 2320 0 0 1 {name=l298 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MM_base_25 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l300 lab=leg_base}
C {lab_pin.sym} 2380 100 0 0 {name=l301 lab=iref}
C {lab_pin.sym} 2420 130 0 1 {name=l302 lab=vss}
C {lab_pin.sym} 2420 100 0 1 {name=l303 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=MS_base_25 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=l305 lab=iout}
C {lab_pin.sym} 2380 0 0 0 {name=l306 lab=vdd}
C {lab_pin.sym} 2420 30 0 1 {name=l307 lab=leg_base}
C {lab_pin.sym} 2420 0 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 100 0 0 {name=MM_base_26 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 70 0 1 {name=l310 lab=leg_base}
C {lab_pin.sym} 2480 100 0 0 {name=l311 lab=iref}
C {lab_pin.sym} 2520 130 0 1 {name=l312 lab=vss}
C {lab_pin.sym} 2520 100 0 1 {name=l313 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 0 0 0 {name=MS_base_26 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l315 lab=iout}
C {lab_pin.sym} 2480 0 0 0 {name=l316 lab=vdd}
C {lab_pin.sym} 2520 30 0 1 {name=l317 lab=leg_base}
C {lab_pin.sym} 2520 0 0 1 {name=l318 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 100 0 0 {name=MM_base_27 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 1 {name=l2000 lab=leg_base}
C {lab_pin.sym} 2580 100 0 0 {name=l2001 lab=iref}
C {lab_pin.sym} 2620 130 0 1 {name=l2002 lab=vss}
C {lab_pin.sym} 2620 100 0 1 {name=l2003 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 0 0 0 {name=MS_base_27 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=l2004 lab=iout}
C {lab_pin.sym} 2580 0 0 0 {name=l2005 lab=vdd}
C {lab_pin.sym} 2620 30 0 1 {name=l2006 lab=leg_base}
C {lab_pin.sym} 2620 0 0 1 {name=l2007 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -150 0 0 {name=MM_b0_1 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l340 lab=leg_b0}
C {lab_pin.sym} -20 -150 0 0 {name=l341 lab=iref}
C {lab_pin.sym} 20 -120 0 1 {name=l342 lab=vss}
C {lab_pin.sym} 20 -150 0 1 {name=l343 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -250 0 0 {name=MS_b0_1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l345 lab=iout}
C {lab_pin.sym} -20 -250 0 0 {name=l346 lab=f0_0}
C {lab_pin.sym} 20 -220 0 1 {name=l347 lab=leg_b0}
C {lab_pin.sym} 20 -250 0 1 {name=l348 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MM_b1_1 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l350 lab=leg_b1}
C {lab_pin.sym} -20 -400 0 0 {name=l351 lab=iref}
C {lab_pin.sym} 20 -370 0 1 {name=l352 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l353 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MS_b1_1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l355 lab=iout}
C {lab_pin.sym} -20 -500 0 0 {name=l356 lab=f0_1}
C {lab_pin.sym} 20 -470 0 1 {name=l357 lab=leg_b1}
C {lab_pin.sym} 20 -500 0 1 {name=l358 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -400 0 0 {name=MM_b1_2 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -430 0 1 {name=l360 lab=leg_b1}
C {lab_pin.sym} 80 -400 0 0 {name=l361 lab=iref}
C {lab_pin.sym} 120 -370 0 1 {name=l362 lab=vss}
C {lab_pin.sym} 120 -400 0 1 {name=l363 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -500 0 0 {name=MS_b1_2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -530 0 1 {name=l365 lab=iout}
C {lab_pin.sym} 80 -500 0 0 {name=l366 lab=f0_1}
C {lab_pin.sym} 120 -470 0 1 {name=l367 lab=leg_b1}
C {lab_pin.sym} 120 -500 0 1 {name=l368 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -650 0 0 {name=MM_b2_1 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -680 0 1 {name=l370 lab=leg_b2}
C {lab_pin.sym} -20 -650 0 0 {name=l371 lab=iref}
C {lab_pin.sym} 20 -620 0 1 {name=l372 lab=vss}
C {lab_pin.sym} 20 -650 0 1 {name=l373 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -750 0 0 {name=MS_b2_1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -780 0 1 {name=l375 lab=iout}
C {lab_pin.sym} -20 -750 0 0 {name=l376 lab=f0_2}
C {lab_pin.sym} 20 -720 0 1 {name=l377 lab=leg_b2}
C {lab_pin.sym} 20 -750 0 1 {name=l378 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -650 0 0 {name=MM_b2_2 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -680 0 1 {name=l380 lab=leg_b2}
C {lab_pin.sym} 80 -650 0 0 {name=l381 lab=iref}
C {lab_pin.sym} 120 -620 0 1 {name=l382 lab=vss}
C {lab_pin.sym} 120 -650 0 1 {name=l383 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -750 0 0 {name=MS_b2_2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -780 0 1 {name=l385 lab=iout}
C {lab_pin.sym} 80 -750 0 0 {name=l386 lab=f0_2}
C {lab_pin.sym} 120 -720 0 1 {name=l387 lab=leg_b2}
C {lab_pin.sym} 120 -750 0 1 {name=l388 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -650 0 0 {name=MM_b2_3 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -680 0 1 {name=l390 lab=leg_b2}
C {lab_pin.sym} 180 -650 0 0 {name=l391 lab=iref}
C {lab_pin.sym} 220 -620 0 1 {name=l392 lab=vss}
C {lab_pin.sym} 220 -650 0 1 {name=l393 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -750 0 0 {name=MS_b2_3 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -780 0 1 {name=l395 lab=iout}
C {lab_pin.sym} 180 -750 0 0 {name=l396 lab=f0_2}
C {lab_pin.sym} 220 -720 0 1 {name=l397 lab=leg_b2}
C {lab_pin.sym} 220 -750 0 1 {name=l398 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -650 0 0 {name=MM_b2_4 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -680 0 1 {name=l400 lab=leg_b2}
C {lab_pin.sym} 280 -650 0 0 {name=l401 lab=iref}
C {lab_pin.sym} 320 -620 0 1 {name=l402 lab=vss}
C {lab_pin.sym} 320 -650 0 1 {name=l403 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -750 0 0 {name=MS_b2_4 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -780 0 1 {name=l405 lab=iout}
C {lab_pin.sym} 280 -750 0 0 {name=l406 lab=f0_2}
C {lab_pin.sym} 320 -720 0 1 {name=l407 lab=leg_b2}
C {lab_pin.sym} 320 -750 0 1 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=MM_b3_1 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 1 {name=l410 lab=leg_b3}
C {lab_pin.sym} -20 -900 0 0 {name=l411 lab=iref}
C {lab_pin.sym} 20 -870 0 1 {name=l412 lab=vss}
C {lab_pin.sym} 20 -900 0 1 {name=l413 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1000 0 0 {name=MS_b3_1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1030 0 1 {name=l415 lab=iout}
C {lab_pin.sym} -20 -1000 0 0 {name=l416 lab=f0_3}
C {lab_pin.sym} 20 -970 0 1 {name=l417 lab=leg_b3}
C {lab_pin.sym} 20 -1000 0 1 {name=l418 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -900 0 0 {name=MM_b3_2 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -930 0 1 {name=l420 lab=leg_b3}
C {lab_pin.sym} 80 -900 0 0 {name=l421 lab=iref}
C {lab_pin.sym} 120 -870 0 1 {name=l422 lab=vss}
C {lab_pin.sym} 120 -900 0 1 {name=l423 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -1000 0 0 {name=MS_b3_2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -1030 0 1 {name=l425 lab=iout}
C {lab_pin.sym} 80 -1000 0 0 {name=l426 lab=f0_3}
C {lab_pin.sym} 120 -970 0 1 {name=l427 lab=leg_b3}
C {lab_pin.sym} 120 -1000 0 1 {name=l428 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -900 0 0 {name=MM_b3_3 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -930 0 1 {name=l430 lab=leg_b3}
C {lab_pin.sym} 180 -900 0 0 {name=l431 lab=iref}
C {lab_pin.sym} 220 -870 0 1 {name=l432 lab=vss}
C {lab_pin.sym} 220 -900 0 1 {name=l433 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1000 0 0 {name=MS_b3_3 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -1030 0 1 {name=l435 lab=iout}
C {lab_pin.sym} 180 -1000 0 0 {name=l436 lab=f0_3}
C {lab_pin.sym} 220 -970 0 1 {name=l437 lab=leg_b3}
C {lab_pin.sym} 220 -1000 0 1 {name=l438 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -900 0 0 {name=MM_b3_4 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -930 0 1 {name=l440 lab=leg_b3}
C {lab_pin.sym} 280 -900 0 0 {name=l441 lab=iref}
C {lab_pin.sym} 320 -870 0 1 {name=l442 lab=vss}
C {lab_pin.sym} 320 -900 0 1 {name=l443 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1000 0 0 {name=MS_b3_4 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -1030 0 1 {name=l445 lab=iout}
C {lab_pin.sym} 280 -1000 0 0 {name=l446 lab=f0_3}
C {lab_pin.sym} 320 -970 0 1 {name=l447 lab=leg_b3}
C {lab_pin.sym} 320 -1000 0 1 {name=l448 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -900 0 0 {name=MM_b3_5 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -930 0 1 {name=l450 lab=leg_b3}
C {lab_pin.sym} 380 -900 0 0 {name=l451 lab=iref}
C {lab_pin.sym} 420 -870 0 1 {name=l452 lab=vss}
C {lab_pin.sym} 420 -900 0 1 {name=l453 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1000 0 0 {name=MS_b3_5 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -1030 0 1 {name=l455 lab=iout}
C {lab_pin.sym} 380 -1000 0 0 {name=l456 lab=f0_3}
C {lab_pin.sym} 420 -970 0 1 {name=l457 lab=leg_b3}
C {lab_pin.sym} 420 -1000 0 1 {name=l458 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -900 0 0 {name=MM_b3_6 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -930 0 1 {name=l460 lab=leg_b3}
C {lab_pin.sym} 480 -900 0 0 {name=l461 lab=iref}
C {lab_pin.sym} 520 -870 0 1 {name=l462 lab=vss}
C {lab_pin.sym} 520 -900 0 1 {name=l463 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1000 0 0 {name=MS_b3_6 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -1030 0 1 {name=l465 lab=iout}
C {lab_pin.sym} 480 -1000 0 0 {name=l466 lab=f0_3}
C {lab_pin.sym} 520 -970 0 1 {name=l467 lab=leg_b3}
C {lab_pin.sym} 520 -1000 0 1 {name=l468 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -900 0 0 {name=MM_b3_7 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -930 0 1 {name=l470 lab=leg_b3}
C {lab_pin.sym} 580 -900 0 0 {name=l471 lab=iref}
C {lab_pin.sym} 620 -870 0 1 {name=l472 lab=vss}
C {lab_pin.sym} 620 -900 0 1 {name=l473 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1000 0 0 {name=MS_b3_7 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -1030 0 1 {name=l475 lab=iout}
C {lab_pin.sym} 580 -1000 0 0 {name=l476 lab=f0_3}
C {lab_pin.sym} 620 -970 0 1 {name=l477 lab=leg_b3}
C {lab_pin.sym} 620 -1000 0 1 {name=l478 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -900 0 0 {name=MM_b3_8 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -930 0 1 {name=l480 lab=leg_b3}
C {lab_pin.sym} 680 -900 0 0 {name=l481 lab=iref}
C {lab_pin.sym} 720 -870 0 1 {name=l482 lab=vss}
C {lab_pin.sym} 720 -900 0 1 {name=l483 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -1000 0 0 {name=MS_b3_8 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -1030 0 1 {name=l485 lab=iout}
C {lab_pin.sym} 680 -1000 0 0 {name=l486 lab=f0_3}
C {lab_pin.sym} 720 -970 0 1 {name=l487 lab=leg_b3}
C {lab_pin.sym} 720 -1000 0 1 {name=l488 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1150 0 0 {name=MM_b4_1 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1180 0 1 {name=l490 lab=leg_b4}
C {lab_pin.sym} -20 -1150 0 0 {name=l491 lab=iref}
C {lab_pin.sym} 20 -1120 0 1 {name=l492 lab=vss}
C {lab_pin.sym} 20 -1150 0 1 {name=l493 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1250 0 0 {name=MS_b4_1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1280 0 1 {name=l495 lab=iout}
C {lab_pin.sym} -20 -1250 0 0 {name=l496 lab=f0_4}
C {lab_pin.sym} 20 -1220 0 1 {name=l497 lab=leg_b4}
C {lab_pin.sym} 20 -1250 0 1 {name=l498 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -1150 0 0 {name=MM_b4_2 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -1180 0 1 {name=l500 lab=leg_b4}
C {lab_pin.sym} 80 -1150 0 0 {name=l501 lab=iref}
C {lab_pin.sym} 120 -1120 0 1 {name=l502 lab=vss}
C {lab_pin.sym} 120 -1150 0 1 {name=l503 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -1250 0 0 {name=MS_b4_2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 -1280 0 1 {name=l505 lab=iout}
C {lab_pin.sym} 80 -1250 0 0 {name=l506 lab=f0_4}
C {lab_pin.sym} 120 -1220 0 1 {name=l507 lab=leg_b4}
C {lab_pin.sym} 120 -1250 0 1 {name=l508 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1150 0 0 {name=MM_b4_3 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -1180 0 1 {name=l510 lab=leg_b4}
C {lab_pin.sym} 180 -1150 0 0 {name=l511 lab=iref}
C {lab_pin.sym} 220 -1120 0 1 {name=l512 lab=vss}
C {lab_pin.sym} 220 -1150 0 1 {name=l513 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -1250 0 0 {name=MS_b4_3 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -1280 0 1 {name=l515 lab=iout}
C {lab_pin.sym} 180 -1250 0 0 {name=l516 lab=f0_4}
C {lab_pin.sym} 220 -1220 0 1 {name=l517 lab=leg_b4}
C {lab_pin.sym} 220 -1250 0 1 {name=l518 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1150 0 0 {name=MM_b4_4 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -1180 0 1 {name=l520 lab=leg_b4}
C {lab_pin.sym} 280 -1150 0 0 {name=l521 lab=iref}
C {lab_pin.sym} 320 -1120 0 1 {name=l522 lab=vss}
C {lab_pin.sym} 320 -1150 0 1 {name=l523 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1250 0 0 {name=MS_b4_4 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -1280 0 1 {name=l525 lab=iout}
C {lab_pin.sym} 280 -1250 0 0 {name=l526 lab=f0_4}
C {lab_pin.sym} 320 -1220 0 1 {name=l527 lab=leg_b4}
C {lab_pin.sym} 320 -1250 0 1 {name=l528 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1150 0 0 {name=MM_b4_5 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -1180 0 1 {name=l530 lab=leg_b4}
C {lab_pin.sym} 380 -1150 0 0 {name=l531 lab=iref}
C {lab_pin.sym} 420 -1120 0 1 {name=l532 lab=vss}
C {lab_pin.sym} 420 -1150 0 1 {name=l533 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -1250 0 0 {name=MS_b4_5 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -1280 0 1 {name=l535 lab=iout}
C {lab_pin.sym} 380 -1250 0 0 {name=l536 lab=f0_4}
C {lab_pin.sym} 420 -1220 0 1 {name=l537 lab=leg_b4}
C {lab_pin.sym} 420 -1250 0 1 {name=l538 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1150 0 0 {name=MM_b4_6 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -1180 0 1 {name=l540 lab=leg_b4}
C {lab_pin.sym} 480 -1150 0 0 {name=l541 lab=iref}
C {lab_pin.sym} 520 -1120 0 1 {name=l542 lab=vss}
C {lab_pin.sym} 520 -1150 0 1 {name=l543 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -1250 0 0 {name=MS_b4_6 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 -1280 0 1 {name=l545 lab=iout}
C {lab_pin.sym} 480 -1250 0 0 {name=l546 lab=f0_4}
C {lab_pin.sym} 520 -1220 0 1 {name=l547 lab=leg_b4}
C {lab_pin.sym} 520 -1250 0 1 {name=l548 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1150 0 0 {name=MM_b4_7 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -1180 0 1 {name=l550 lab=leg_b4}
C {lab_pin.sym} 580 -1150 0 0 {name=l551 lab=iref}
C {lab_pin.sym} 620 -1120 0 1 {name=l552 lab=vss}
C {lab_pin.sym} 620 -1150 0 1 {name=l553 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -1250 0 0 {name=MS_b4_7 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -1280 0 1 {name=l555 lab=iout}
C {lab_pin.sym} 580 -1250 0 0 {name=l556 lab=f0_4}
C {lab_pin.sym} 620 -1220 0 1 {name=l557 lab=leg_b4}
C {lab_pin.sym} 620 -1250 0 1 {name=l558 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -1150 0 0 {name=MM_b4_8 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -1180 0 1 {name=l560 lab=leg_b4}
C {lab_pin.sym} 680 -1150 0 0 {name=l561 lab=iref}
C {lab_pin.sym} 720 -1120 0 1 {name=l562 lab=vss}
C {lab_pin.sym} 720 -1150 0 1 {name=l563 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -1250 0 0 {name=MS_b4_8 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -1280 0 1 {name=l565 lab=iout}
C {lab_pin.sym} 680 -1250 0 0 {name=l566 lab=f0_4}
C {lab_pin.sym} 720 -1220 0 1 {name=l567 lab=leg_b4}
C {lab_pin.sym} 720 -1250 0 1 {name=l568 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1150 0 0 {name=MM_b4_9 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -1180 0 1 {name=l570 lab=leg_b4}
C {lab_pin.sym} 780 -1150 0 0 {name=l571 lab=iref}
C {lab_pin.sym} 820 -1120 0 1 {name=l572 lab=vss}
C {lab_pin.sym} 820 -1150 0 1 {name=l573 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -1250 0 0 {name=MS_b4_9 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -1280 0 1 {name=l575 lab=iout}
C {lab_pin.sym} 780 -1250 0 0 {name=l576 lab=f0_4}
C {lab_pin.sym} 820 -1220 0 1 {name=l577 lab=leg_b4}
C {lab_pin.sym} 820 -1250 0 1 {name=l578 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -1150 0 0 {name=MM_b4_10 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -1180 0 1 {name=l580 lab=leg_b4}
C {lab_pin.sym} 880 -1150 0 0 {name=l581 lab=iref}
C {lab_pin.sym} 920 -1120 0 1 {name=l582 lab=vss}
C {lab_pin.sym} 920 -1150 0 1 {name=l583 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -1250 0 0 {name=MS_b4_10 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -1280 0 1 {name=l585 lab=iout}
C {lab_pin.sym} 880 -1250 0 0 {name=l586 lab=f0_4}
C {lab_pin.sym} 920 -1220 0 1 {name=l587 lab=leg_b4}
C {lab_pin.sym} 920 -1250 0 1 {name=l588 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1150 0 0 {name=MM_b4_11 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1180 0 1 {name=l590 lab=leg_b4}
C {lab_pin.sym} 980 -1150 0 0 {name=l591 lab=iref}
C {lab_pin.sym} 1020 -1120 0 1 {name=l592 lab=vss}
C {lab_pin.sym} 1020 -1150 0 1 {name=l593 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -1250 0 0 {name=MS_b4_11 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -1280 0 1 {name=l595 lab=iout}
C {lab_pin.sym} 980 -1250 0 0 {name=l596 lab=f0_4}
C {lab_pin.sym} 1020 -1220 0 1 {name=l597 lab=leg_b4}
C {lab_pin.sym} 1020 -1250 0 1 {name=l598 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -1150 0 0 {name=MM_b4_12 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -1180 0 1 {name=l600 lab=leg_b4}
C {lab_pin.sym} 1080 -1150 0 0 {name=l601 lab=iref}
C {lab_pin.sym} 1120 -1120 0 1 {name=l602 lab=vss}
C {lab_pin.sym} 1120 -1150 0 1 {name=l603 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -1250 0 0 {name=MS_b4_12 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -1280 0 1 {name=l605 lab=iout}
C {lab_pin.sym} 1080 -1250 0 0 {name=l606 lab=f0_4}
C {lab_pin.sym} 1120 -1220 0 1 {name=l607 lab=leg_b4}
C {lab_pin.sym} 1120 -1250 0 1 {name=l608 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1150 0 0 {name=MM_b4_13 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -1180 0 1 {name=l610 lab=leg_b4}
C {lab_pin.sym} 1180 -1150 0 0 {name=l611 lab=iref}
C {lab_pin.sym} 1220 -1120 0 1 {name=l612 lab=vss}
C {lab_pin.sym} 1220 -1150 0 1 {name=l613 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -1250 0 0 {name=MS_b4_13 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -1280 0 1 {name=l615 lab=iout}
C {lab_pin.sym} 1180 -1250 0 0 {name=l616 lab=f0_4}
C {lab_pin.sym} 1220 -1220 0 1 {name=l617 lab=leg_b4}
C {lab_pin.sym} 1220 -1250 0 1 {name=l618 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -1150 0 0 {name=MM_b4_14 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -1180 0 1 {name=l620 lab=leg_b4}
C {lab_pin.sym} 1280 -1150 0 0 {name=l621 lab=iref}
C {lab_pin.sym} 1320 -1120 0 1 {name=l622 lab=vss}
C {lab_pin.sym} 1320 -1150 0 1 {name=l623 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -1250 0 0 {name=MS_b4_14 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -1280 0 1 {name=l625 lab=iout}
C {lab_pin.sym} 1280 -1250 0 0 {name=l626 lab=f0_4}
C {lab_pin.sym} 1320 -1220 0 1 {name=l627 lab=leg_b4}
C {lab_pin.sym} 1320 -1250 0 1 {name=l628 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -1150 0 0 {name=MM_b4_15 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -1180 0 1 {name=l630 lab=leg_b4}
C {lab_pin.sym} 1380 -1150 0 0 {name=l631 lab=iref}
C {lab_pin.sym} 1420 -1120 0 1 {name=l632 lab=vss}
C {lab_pin.sym} 1420 -1150 0 1 {name=l633 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -1250 0 0 {name=MS_b4_15 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -1280 0 1 {name=l635 lab=iout}
C {lab_pin.sym} 1380 -1250 0 0 {name=l636 lab=f0_4}
C {lab_pin.sym} 1420 -1220 0 1 {name=l637 lab=leg_b4}
C {lab_pin.sym} 1420 -1250 0 1 {name=l638 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1150 0 0 {name=MM_b4_16 w=0.5u l=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -1180 0 1 {name=l640 lab=leg_b4}
C {lab_pin.sym} 1480 -1150 0 0 {name=l641 lab=iref}
C {lab_pin.sym} 1520 -1120 0 1 {name=l642 lab=vss}
C {lab_pin.sym} 1520 -1150 0 1 {name=l643 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -1250 0 0 {name=MS_b4_16 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -1280 0 1 {name=l645 lab=iout}
C {lab_pin.sym} 1480 -1250 0 0 {name=l646 lab=f0_4}
C {lab_pin.sym} 1520 -1220 0 1 {name=l647 lab=leg_b4}
C {lab_pin.sym} 1520 -1250 0 1 {name=l648 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 400 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 370 0 0 {name=l650 lab=iref}
C {lab_pin.sym} 1200 430 0 0 {name=l651 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1280 400 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1280 370 0 0 {name=l653 lab=iout}
C {lab_pin.sym} 1280 430 0 0 {name=l654 lab=vss}
