v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* dac_switch.sch           Transmission-gate reference switch for the DAC
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {refh gate} -20 -300 0 0 0.3 0.3 {}
T {refl gate} -20 -100 0 0 0.3 0.3 {}
T {12u/0.13u ng=4: passes 0.9 V, about 350 ohm at slow} 40 -260 0 0 0.2 0.2 {}
T {1u/0.13u: only 0.24 V of drive at 0.9 V, kept small} 560 -260 0 0 0.2 0.2 {}
T {6u/0.13u ng=2: passes 0.3 V, about 300 ohm at slow} 40 -60 0 0 0.2 0.2 {}
T {1u/0.13u: only 0.3 V of drive at 0.3 V, kept small} 560 -60 0 0 0.2 0.2 {}
T {inv_2: drives the two large gates, so d sees only the small ones} 60 180 0 0 0.2 0.2 {}
T {Local Metal1 routes of 10 to 20 um} 960 -260 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=refh}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=refl}
C {opin.sym} -360 -80 0 0 {name=p4 lab=out}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=p7 lab=db}
C {lab_pin.sym} 20 -230 0 1 {name=p8 lab=refh}
C {lab_pin.sym} 20 -170 0 1 {name=p9 lab=out}
C {lab_pin.sym} 20 -200 0 1 {name=p10 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -200 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 -200 0 0 {name=p11 lab=d}
C {lab_pin.sym} 540 -230 0 1 {name=p12 lab=refh}
C {lab_pin.sym} 540 -170 0 1 {name=p13 lab=out}
C {lab_pin.sym} 540 -200 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=p15 lab=db}
C {lab_pin.sym} 20 -30 0 1 {name=p16 lab=refl}
C {lab_pin.sym} 20 30 0 1 {name=p17 lab=out}
C {lab_pin.sym} 20 0 0 1 {name=p18 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 0 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 0 0 0 {name=p19 lab=d}
C {lab_pin.sym} 540 -30 0 1 {name=p20 lab=refl}
C {lab_pin.sym} 540 30 0 1 {name=p21 lab=out}
C {lab_pin.sym} 540 0 0 1 {name=p22 lab=vdd}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 20 160 0 0 {name=x1 VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -20 160 0 0 {name=p23 lab=d}
C {lab_pin.sym} 60 160 0 1 {name=p24 lab=db}
