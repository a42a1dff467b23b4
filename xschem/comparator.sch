v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* comparator.sch           StrongARM comparator with output buffers
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=clk}
C {ipin.sym} -700 -340 0 0 {name=p2 lab=inp}
C {ipin.sym} -700 -280 0 0 {name=p3 lab=inn}
C {opin.sym} -700 -220 0 0 {name=p4 lab=outp}
C {opin.sym} -700 -160 0 0 {name=p5 lab=outn}
C {iopin.sym} -700 -100 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -40 0 0 {name=p7 lab=vss}
T {0.5u/0.13u: resets its node in under 1 ns of the 48 ns low phase} 40 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -500 0 0 {name=l8 lab=clk}
C {lab_pin.sym} 20 -470 0 1 {name=l9 lab=core_n}
C {lab_pin.sym} 20 -530 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -500 0 1 {name=l11 lab=vdd}
T {0.5u/0.13u: resets its node in under 1 ns of the 48 ns low phase} 440 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -500 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -500 0 0 {name=l12 lab=clk}
C {lab_pin.sym} 420 -470 0 1 {name=l13 lab=core_p}
C {lab_pin.sym} 420 -530 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 420 -500 0 1 {name=l15 lab=vdd}
T {0.5u/0.13u: resets its node in under 1 ns of the 48 ns low phase} 40 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -350 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -350 0 0 {name=l16 lab=clk}
C {lab_pin.sym} 20 -320 0 1 {name=l17 lab=drain_n}
C {lab_pin.sym} 20 -380 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 -350 0 1 {name=l19 lab=vdd}
T {0.5u/0.13u: resets its node in under 1 ns of the 48 ns low phase} 440 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -350 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -350 0 0 {name=l20 lab=clk}
C {lab_pin.sym} 420 -320 0 1 {name=l21 lab=drain_p}
C {lab_pin.sym} 420 -380 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 420 -350 0 1 {name=l23 lab=vdd}
T {1u/0.26u: same L as the NMOS pair for even regeneration} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M5 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l24 lab=core_p}
C {lab_pin.sym} 20 -170 0 1 {name=l25 lab=core_n}
C {lab_pin.sym} 20 -230 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l27 lab=vdd}
T {1u/0.26u: same L as the NMOS pair for even regeneration} 440 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M6 l=0.26u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l28 lab=core_n}
C {lab_pin.sym} 420 -170 0 1 {name=l29 lab=core_p}
C {lab_pin.sym} 420 -230 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 420 -200 0 1 {name=l31 lab=vdd}
T {1u/0.26u: doubled L lowers the latch share of the offset} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=M3 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 -50 0 0 {name=l32 lab=core_p}
C {lab_pin.sym} 20 -80 0 1 {name=l33 lab=core_n}
C {lab_pin.sym} 20 -20 0 1 {name=l34 lab=drain_n}
C {lab_pin.sym} 20 -50 0 1 {name=l35 lab=vss}
T {1u/0.26u: doubled L lowers the latch share of the offset} 440 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=M4 l=0.26u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -50 0 0 {name=l36 lab=core_n}
C {lab_pin.sym} 420 -80 0 1 {name=l37 lab=core_p}
C {lab_pin.sym} 420 -20 0 1 {name=l38 lab=drain_p}
C {lab_pin.sym} 420 -50 0 1 {name=l39 lab=vss}
T {12u/0.5u: 6 um2 for offset sigma near 4.5 mV at 0.69 V against 15 mV, kickback into x2 near 2 mV} 40 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.5u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l40 lab=inp}
C {lab_pin.sym} 20 70 0 1 {name=l41 lab=drain_n}
C {lab_pin.sym} 20 130 0 1 {name=l42 lab=tail}
C {lab_pin.sym} 20 100 0 1 {name=l43 lab=vss}
T {12u/0.5u: 6 um2 for offset sigma near 4.5 mV at 0.69 V against 15 mV, kickback into x2 near 2 mV} 440 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M2 l=0.5u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l44 lab=inn}
C {lab_pin.sym} 420 70 0 1 {name=l45 lab=drain_p}
C {lab_pin.sym} 420 130 0 1 {name=l46 lab=tail}
C {lab_pin.sym} 420 100 0 1 {name=l47 lab=vss}
T {2u/0.13u: short tail starts the evaluation within the clock edge} 240 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=M0 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 250 0 0 {name=l48 lab=clk}
C {lab_pin.sym} 220 220 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 220 280 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 220 250 0 1 {name=l51 lab=vss}
T {0.6u/0.3u: small fixed load on the core, isolates it from the latch state} 940 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -500 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -500 0 0 {name=l52 lab=core_n}
C {lab_pin.sym} 920 -470 0 1 {name=l53 lab=mid_n}
C {lab_pin.sym} 920 -530 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 920 -500 0 1 {name=l55 lab=vdd}
T {0.6u/0.3u: small fixed load on the core, isolates it from the latch state} 940 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -350 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -350 0 0 {name=l56 lab=core_n}
C {lab_pin.sym} 920 -380 0 1 {name=l57 lab=mid_n}
C {lab_pin.sym} 920 -320 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 920 -350 0 1 {name=l59 lab=vss}
T {1u/0.5u: drives one NAND input and 2 fF of route} 940 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l60 lab=mid_n}
C {lab_pin.sym} 920 -170 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 920 -230 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 920 -200 0 1 {name=l63 lab=vdd}
T {1u/0.5u: drives one NAND input and 2 fF of route} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -50 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 -50 0 0 {name=l64 lab=mid_n}
C {lab_pin.sym} 920 -80 0 1 {name=l65 lab=outn}
C {lab_pin.sym} 920 -20 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 920 -50 0 1 {name=l67 lab=vss}
T {0.6u/0.3u: small fixed load on the core, isolates it from the latch state} 1340 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -500 0 0 {name=l68 lab=core_p}
C {lab_pin.sym} 1320 -470 0 1 {name=l69 lab=mid_p}
C {lab_pin.sym} 1320 -530 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 1320 -500 0 1 {name=l71 lab=vdd}
T {0.6u/0.3u: small fixed load on the core, isolates it from the latch state} 1340 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -350 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -350 0 0 {name=l72 lab=core_p}
C {lab_pin.sym} 1320 -380 0 1 {name=l73 lab=mid_p}
C {lab_pin.sym} 1320 -320 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1320 -350 0 1 {name=l75 lab=vss}
T {1u/0.5u: drives one NAND input and 2 fF of route} 1340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -200 0 0 {name=l76 lab=mid_p}
C {lab_pin.sym} 1320 -170 0 1 {name=l77 lab=outp}
C {lab_pin.sym} 1320 -230 0 1 {name=l78 lab=vdd}
C {lab_pin.sym} 1320 -200 0 1 {name=l79 lab=vdd}
T {1u/0.5u: drives one NAND input and 2 fF of route} 1340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -50 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -50 0 0 {name=l80 lab=mid_p}
C {lab_pin.sym} 1320 -80 0 1 {name=l81 lab=outp}
C {lab_pin.sym} 1320 -20 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1320 -50 0 1 {name=l83 lab=vss}
