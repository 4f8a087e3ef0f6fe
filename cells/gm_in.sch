v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l8 lab=ibias}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 20 430 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l11 lab=vss}
T {ibias diode, 2 um fingers like every nmos mirror} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M2 l=1u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l12 lab=tail}
C {lab_pin.sym} 380 400 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 420 430 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l15 lab=vss}
T {tail, 8x the diode, vdsat near 0.15 v} 360 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M3 l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l16 lab=pbias_foot}
C {lab_pin.sym} 780 400 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 820 430 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l19 lab=vss}
T {10 uA for the pmos reference} 760 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l20 lab=pbias}
C {lab_pin.sym} 780 200 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 820 230 0 1 {name=l22 lab=pbias_foot}
C {lab_pin.sym} 820 200 0 1 {name=l23 lab=vss}
T {gate at vdd: a gate at vcm closed a loop through m10 with a zero-current state that a power-up never left} 760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M5 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 820 -70 0 1 {name=l26 lab=pbias}
C {lab_pin.sym} 820 -100 0 1 {name=l27 lab=vdd}
T {pmos reference, l=1u for load matching} 760 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M6 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 1180 -100 0 0 {name=l29 lab=pbias}
C {lab_pin.sym} 1220 -70 0 1 {name=l30 lab=outp}
C {lab_pin.sym} 1220 -100 0 1 {name=l31 lab=vdd}
T {4x the reference, moderate inversion for 0.23 v of vsd at ss_hot} 1160 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=M7 l=1u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 1580 -100 0 0 {name=l33 lab=pbias}
C {lab_pin.sym} 1620 -70 0 1 {name=l34 lab=outn}
C {lab_pin.sym} 1620 -100 0 1 {name=l35 lab=vdd}
T {4x the reference, moderate inversion for 0.23 v of vsd at ss_hot} 1560 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M8 l=0.5u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l36 lab=outn}
C {lab_pin.sym} 1180 200 0 0 {name=l37 lab=inp}
C {lab_pin.sym} 1220 230 0 1 {name=l38 lab=tail}
C {lab_pin.sym} 1220 200 0 1 {name=l39 lab=vss}
T {gm near 0.34 mS at 38 uA, gm/id near 9 keeps 30 mV linear} 1160 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=M9 l=0.5u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=l40 lab=outp}
C {lab_pin.sym} 1580 200 0 0 {name=l41 lab=inn}
C {lab_pin.sym} 1620 230 0 1 {name=l42 lab=tail}
C {lab_pin.sym} 1620 200 0 1 {name=l43 lab=vss}
T {gm near 0.34 mS at 38 uA, gm/id near 9 keeps 30 mV linear} 1560 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=M10 l=1u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 1980 -100 0 0 {name=l45 lab=pbias}
C {lab_pin.sym} 2020 -70 0 1 {name=l46 lab=vcm}
C {lab_pin.sym} 2020 -100 0 1 {name=l47 lab=vdd}
T {10 uA into the replica} 1960 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 200 0 0 {name=M11 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l48 lab=vcm}
C {lab_pin.sym} 1980 200 0 0 {name=l49 lab=vcm}
C {lab_pin.sym} 2020 230 0 1 {name=l50 lab=replica}
C {lab_pin.sym} 2020 200 0 1 {name=l51 lab=vss}
T {pair current density, so vcm tracks the pair vgs} 1960 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2020 400 0 0 {name=R1 w=0.5u l=62u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2020 370 0 1 {name=l52 lab=replica}
C {lab_pin.sym} 2020 430 0 1 {name=l53 lab=vss}
T {32 kOhm, about 0.28 v of tail vds} 1980 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=R2 w=0.5u l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 170 0 1 {name=l54 lab=vcm}
C {lab_pin.sym} 2400 230 0 1 {name=l55 lab=inp}
T {20 kOhm, the 2 pF couplers pass 434 MHz} 2360 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 200 0 0 {name=R3 w=0.5u l=38.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 170 0 1 {name=l56 lab=vcm}
C {lab_pin.sym} 2800 230 0 1 {name=l57 lab=inn}
T {20 kOhm, the 2 pF couplers pass 434 MHz} 2760 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=l58 lab=ibias}
C {lab_pin.sym} 0 730 0 1 {name=l59 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 700 0 0 {name=C2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 670 0 1 {name=l60 lab=pbias}
C {lab_pin.sym} 300 730 0 1 {name=l61 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 700 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 670 0 1 {name=l62 lab=vcm}
C {lab_pin.sym} 600 730 0 1 {name=l63 lab=vss}
T {wire loads on the bias lines} -40 750 0 0 0.2 0.2 {}
