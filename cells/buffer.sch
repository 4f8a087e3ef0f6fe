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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M1 l=1.5u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l8 lab=ibias}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=ibias}
C {lab_pin.sym} 20 430 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l11 lab=vss}
T {ibias diode, one sink finger} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M2 l=1.5u w=123u ng=41 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=l12 lab=outp}
C {lab_pin.sym} 380 400 0 0 {name=l13 lab=ibias}
C {lab_pin.sym} 420 430 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=l15 lab=vss}
T {41 fingers, 0.82 mA at tt and under 1.2 mA at ff, 85 C, bcs; long for low gds} 360 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M3 l=1.5u w=123u ng=41 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 370 0 1 {name=l16 lab=outn}
C {lab_pin.sym} 780 400 0 0 {name=l17 lab=ibias}
C {lab_pin.sym} 820 430 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=l19 lab=vss}
T {41 fingers, 0.82 mA at tt and under 1.2 mA at ff, 85 C, bcs; long for low gds} 760 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M4 l=0.2u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 380 100 0 0 {name=l21 lab=inp}
C {lab_pin.sym} 420 130 0 1 {name=l22 lab=outp}
C {lab_pin.sym} 420 100 0 1 {name=l23 lab=vss}
T {gm/id near 15 keeps vgs low for sink headroom at ss_cold} 360 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M5 l=0.2u w=100u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 780 100 0 0 {name=l25 lab=inn}
C {lab_pin.sym} 820 130 0 1 {name=l26 lab=outn}
C {lab_pin.sym} 820 100 0 1 {name=l27 lab=vss}
T {gm/id near 15 keeps vgs low for sink headroom at ss_cold} 760 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=l28 lab=ibias}
C {lab_pin.sym} 0 730 0 1 {name=l29 lab=vss}
T {wire load on the bias line} -40 750 0 0 0.2 0.2 {}
