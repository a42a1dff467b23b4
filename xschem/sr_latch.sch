v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* sr_latch.sch             Cross-coupled NAND set-reset latch
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -300 0 0 {name=p1 lab=s_n}
C {ipin.sym} -600 -240 0 0 {name=p2 lab=r_n}
C {opin.sym} -600 -180 0 0 {name=p3 lab=q}
C {opin.sym} -600 -120 0 0 {name=p4 lab=qn}
C {iopin.sym} -600 -60 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 0 0 0 {name=p6 lab=vss}
T {0.6u/0.13u: drives FF1 D and the other NAND only} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l7 lab=s_n}
C {lab_pin.sym} 20 -170 0 1 {name=l8 lab=q}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l10 lab=vdd}
T {0.6u/0.13u: drives FF1 D and the other NAND only} 340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l11 lab=qn}
C {lab_pin.sym} 320 -170 0 1 {name=l12 lab=q}
C {lab_pin.sym} 320 -230 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 320 -200 0 1 {name=l14 lab=vdd}
T {0.6u/0.13u: stacked pair, equal W to the PMOS for balanced set and reset} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l15 lab=s_n}
C {lab_pin.sym} 20 -30 0 1 {name=l16 lab=q}
C {lab_pin.sym} 20 30 0 1 {name=l17 lab=stack_q}
C {lab_pin.sym} 20 0 0 1 {name=l18 lab=vss}
T {0.6u/0.13u: stacked pair, equal W to the PMOS for balanced set and reset} 40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l19 lab=qn}
C {lab_pin.sym} 20 120 0 1 {name=l20 lab=stack_q}
C {lab_pin.sym} 20 180 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l22 lab=vss}
T {0.6u/0.13u: drives FF1 D and the other NAND only} 640 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l23 lab=r_n}
C {lab_pin.sym} 620 -170 0 1 {name=l24 lab=qn}
C {lab_pin.sym} 620 -230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l26 lab=vdd}
T {0.6u/0.13u: drives FF1 D and the other NAND only} 940 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l27 lab=q}
C {lab_pin.sym} 920 -170 0 1 {name=l28 lab=qn}
C {lab_pin.sym} 920 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 920 -200 0 1 {name=l30 lab=vdd}
T {0.6u/0.13u: stacked pair, equal W to the PMOS for balanced set and reset} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l31 lab=r_n}
C {lab_pin.sym} 620 -30 0 1 {name=l32 lab=qn}
C {lab_pin.sym} 620 30 0 1 {name=l33 lab=stack_qn}
C {lab_pin.sym} 620 0 0 1 {name=l34 lab=vss}
T {0.6u/0.13u: stacked pair, equal W to the PMOS for balanced set and reset} 640 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l35 lab=q}
C {lab_pin.sym} 620 120 0 1 {name=l36 lab=stack_qn}
C {lab_pin.sym} 620 180 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 620 150 0 1 {name=l38 lab=vss}
