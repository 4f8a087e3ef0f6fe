v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=inp}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=inn}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=outp}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 -180 0 0 {name=p7 lab=tankp}
C {iopin.sym} -400 -160 0 0 {name=p8 lab=tankn}
C {iopin.sym} -400 -140 0 0 {name=p9 lab=f0_0}
C {iopin.sym} -400 -120 0 0 {name=p10 lab=f0_1}
C {iopin.sym} -400 -100 0 0 {name=p11 lab=f0_2}
C {iopin.sym} -400 -80 0 0 {name=p12 lab=f0_3}
C {iopin.sym} -400 -60 0 0 {name=p13 lab=f0_4}
C {iopin.sym} -400 -40 0 0 {name=p14 lab=q_0}
C {iopin.sym} -400 -20 0 0 {name=p15 lab=q_1}
C {iopin.sym} -400 0 0 0 {name=p16 lab=q_2}
C {bias.sym} 0 0 0 0 {name=xbias}
C {lab_pin.sym} -80 10 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -80 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -80 50 0 0 {name=l3 lab=bias_loop}
C {lab_pin.sym} -80 70 0 0 {name=l4 lab=bias_loop}
C {lab_pin.sym} -80 90 0 0 {name=l5 lab=ib_gm}
C {lab_pin.sym} -80 110 0 0 {name=l6 lab=ib_buf}
C {lab_pin.sym} -80 130 0 0 {name=l7 lab=ib_dac}
C {lab_pin.sym} -80 150 0 0 {name=l8 lab=ib_ls}
C {gm_in.sym} 300 0 0 0 {name=xgm}
C {lab_pin.sym} 220 10 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 220 50 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 220 70 0 0 {name=l12 lab=inn}
C {lab_pin.sym} 220 90 0 0 {name=l13 lab=tankp}
C {lab_pin.sym} 220 110 0 0 {name=l14 lab=tankn}
C {lab_pin.sym} 220 130 0 0 {name=l15 lab=ib_gm}
C {res_core.sym} 600 0 0 0 {name=xcore}
C {lab_pin.sym} 520 10 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 520 30 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 520 50 0 0 {name=l18 lab=tankp}
C {lab_pin.sym} 520 70 0 0 {name=l19 lab=tankn}
C {lab_pin.sym} 520 90 0 0 {name=l20 lab=q_0}
C {lab_pin.sym} 520 110 0 0 {name=l21 lab=q_1}
C {lab_pin.sym} 520 130 0 0 {name=l22 lab=q_2}
C {lab_pin.sym} 520 150 0 0 {name=l23 lab=icore}
C {lab_pin.sym} 520 170 0 0 {name=l24 lab=ib_ls}
C {f0_dac.sym} 900 0 0 0 {name=xdac}
C {lab_pin.sym} 820 10 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 820 30 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 820 50 0 0 {name=l27 lab=ib_dac}
C {lab_pin.sym} 820 70 0 0 {name=l28 lab=f0_0}
C {lab_pin.sym} 820 90 0 0 {name=l29 lab=f0_1}
C {lab_pin.sym} 820 110 0 0 {name=l30 lab=f0_2}
C {lab_pin.sym} 820 130 0 0 {name=l31 lab=f0_3}
C {lab_pin.sym} 820 150 0 0 {name=l32 lab=f0_4}
C {lab_pin.sym} 820 170 0 0 {name=l33 lab=icore}
C {buffer.sym} 1200 0 0 0 {name=xbuf}
C {lab_pin.sym} 1120 10 0 0 {name=l34 lab=vdd}
C {lab_pin.sym} 1120 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1120 50 0 0 {name=l36 lab=tankp}
C {lab_pin.sym} 1120 70 0 0 {name=l37 lab=tankn}
C {lab_pin.sym} 1120 90 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 1120 110 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 1120 130 0 0 {name=l40 lab=ib_buf}
T {the bias loop is closed here; the loop-gain bench breaks it between loop_out and loop_in} -400 60 0 0 0.2 0.2 {}
