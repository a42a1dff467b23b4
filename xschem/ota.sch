v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ota.sch                  Six-inverter Nauta OTA without common-mode feedback
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {INV1 PMOS 72.96/2.75 (201 um2): matching and supply rejection, sets gm at fast} -60 -260 0 0 0.2 0.2 {}
T {INV1 NMOS 23.72/5.2 (123 um2): offset below 1.35 mV over 20 samples, current near ZTC at 0.6 V} -60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -150 0 0 {name=MP1 l=2.75u w=72.96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l1 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -180 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -150 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -120 0 1 {name=l4 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MN1 l=5.2u w=23.72u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 120 0 1 {name=l6 sig_type=std_logic lab=outn}
C {lab_pin.sym} 20 150 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 180 0 1 {name=l8 sig_type=std_logic lab=vss}
T {INV2 PMOS: matched to INV1} 240 -260 0 0 0.2 0.2 {}
T {INV2 NMOS: matched to INV1} 240 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -150 0 0 {name=MP2 l=2.75u w=72.96u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -150 0 0 {name=l9 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -180 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -150 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 -120 0 1 {name=l12 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=MN2 l=5.2u w=23.72u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 150 0 0 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 120 0 1 {name=l14 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 150 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 180 0 1 {name=l16 sig_type=std_logic lab=vss}
T {INV3 cross PMOS 22.8/1.67: 6.3% over the diode, sets G_net and the gain at fast} 540 -260 0 0 0.2 0.2 {}
T {INV3 NMOS 4.88/4.1: 0.8% over the diode, keeps G_net positive at slow} 540 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=MP3 l=1.67u w=22.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -150 0 0 {name=l17 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 -180 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -150 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -120 0 1 {name=l20 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MN3 l=4.1u w=4.88u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 150 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 620 120 0 1 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 150 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 180 0 1 {name=l24 sig_type=std_logic lab=vss}
T {INV4 diode PMOS 21.44/1.67 (36 um2): load mismatch and flicker against ugf} 840 -260 0 0 0.2 0.2 {}
T {INV4 diode NMOS 4.84/4.1: long L for flicker} 840 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -150 0 0 {name=MP4 l=1.67u w=21.44u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -150 0 0 {name=l25 sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 -180 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -150 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -120 0 1 {name=l28 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 150 0 0 {name=MN4 l=4.1u w=4.84u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 150 0 0 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 120 0 1 {name=l30 sig_type=std_logic lab=outn}
C {lab_pin.sym} 920 150 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 180 0 1 {name=l32 sig_type=std_logic lab=vss}
T {INV5 diode: matched to INV4} 1140 -260 0 0 0.2 0.2 {}
T {INV5 NMOS: matched to INV4} 1140 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -150 0 0 {name=MP5 l=1.67u w=21.44u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -150 0 0 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 -180 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -150 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -120 0 1 {name=l36 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 150 0 0 {name=MN5 l=4.1u w=4.84u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 150 0 0 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 120 0 1 {name=l38 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 150 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 180 0 1 {name=l40 sig_type=std_logic lab=vss}
T {INV6 cross: matched to INV3} 1440 -260 0 0 0.2 0.2 {}
T {INV6 NMOS: matched to INV3} 1440 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -150 0 0 {name=MP6 l=1.67u w=22.8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -150 0 0 {name=l41 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1520 -180 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -150 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1520 -120 0 1 {name=l44 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=MN6 l=4.1u w=4.88u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 150 0 0 {name=l45 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1520 120 0 1 {name=l46 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1520 150 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 180 0 1 {name=l48 sig_type=std_logic lab=vss}
C {ipin.sym} -300 -150 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 -90 0 0 {name=p2 lab=inn}
C {opin.sym} -300 -30 0 0 {name=p3 lab=outp}
C {opin.sym} -300 30 0 0 {name=p4 lab=outn}
C {iopin.sym} -300 90 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p6 lab=vss}
