* ----------------------------------------------------------------------------
* integrator1_flat.spice   Flat integrator1 with renamed devices
* ----------------------------------------------------------------------------

* Written like an extraction: one flat subcircuit with the schematic's port
* order and net names, devices renamed and listed out of order, INV1 and INV2
* PMOS each split into two parallel pieces, source and drain swapped on INV3
* NMOS and INV6 PMOS, a plain wiring capacitor, and a body node with its leak.
* The sizes are those of the schematic when this copy was made.
.subckt integrator1 inp inn dacp dacn sump sumn gp gn outp outn rst vdd vss
X0 vdd outn outp vdd sg13_lv_pmos w=20.16u l=2u ng=2 m=1
X1 r1dn4 sumn vss rppd w=0.5u l=196.6u b=0 m=1
X2 outn gp vdd vdd sg13_lv_pmos w=30u l=3u ng=5 m=1
X3 sump outn cap_cmim w=18.22u l=18.22u m=1
X4 vss outp outn vss sg13_lv_nmos w=4.415u l=4.8u ng=1 m=1
X5 inp r1ip1 vss rppd w=0.5u l=196.6u b=0 m=1
X6 outp gn vss vss sg13_lv_nmos w=13u l=3.5u ng=2 m=1
X7 r1ip1 r1ip2 vss rppd w=0.5u l=196.6u b=0 m=1
X8 outp gn vdd vdd sg13_lv_pmos w=30u l=3u ng=5 m=1
X9 sumn outp cap_cmim w=18.22u l=18.22u m=1
X10 r1ip2 r1ip3 vss rppd w=0.5u l=196.6u b=0 m=1
X11 outn outn vdd vdd sg13_lv_pmos w=18.75u l=2u ng=2 m=1
X12 r1ip3 r1ip4 vss rppd w=0.5u l=196.6u b=0 m=1
X13 outn gp vss vss sg13_lv_nmos w=13u l=3.5u ng=2 m=1
X14 r1ip4 sump vss rppd w=0.5u l=196.6u b=0 m=1
X15 sump outn cap_cmim w=18.22u l=18.22u m=1
X16 inn r1in1 vss rppd w=0.5u l=196.6u b=0 m=1
X17 outn outn vss vss sg13_lv_nmos w=4.8u l=4.8u ng=1 m=1
X18 r1in1 r1in2 vss rppd w=0.5u l=196.6u b=0 m=1
X19 outp outp vdd vdd sg13_lv_pmos w=18.75u l=2u ng=2 m=1
X20 r1in2 r1in3 vss rppd w=0.5u l=196.6u b=0 m=1
X21 sumn outp cap_cmim w=18.22u l=18.22u m=1
X22 r1in3 r1in4 vss rppd w=0.5u l=196.6u b=0 m=1
X23 outp outp vss vss sg13_lv_nmos w=4.8u l=4.8u ng=1 m=1
X24 r1in4 sumn vss rppd w=0.5u l=196.6u b=0 m=1
X25 outn outp vdd vdd sg13_lv_pmos w=20.16u l=2u ng=2 m=1
X26 dacp r1dp1 vss rppd w=0.5u l=196.6u b=0 m=1
X27 outp outn vss vss sg13_lv_nmos w=4.415u l=4.8u ng=1 m=1
X28 r1dp1 r1dp2 vss rppd w=0.5u l=196.6u b=0 m=1
X29 outn gp vdd vdd sg13_lv_pmos w=30u l=3u ng=5 m=1
X30 r1dp2 r1dp3 vss rppd w=0.5u l=196.6u b=0 m=1
X31 sump outn cap_cmim w=18.22u l=18.22u m=1
X32 r1dp3 r1dp4 vss rppd w=0.5u l=196.6u b=0 m=1
X33 outp gn vdd vdd sg13_lv_pmos w=30u l=3u ng=5 m=1
X34 r1dp4 sump vss rppd w=0.5u l=196.6u b=0 m=1
X35 sumn outp cap_cmim w=18.22u l=18.22u m=1
X36 dacn r1dn1 vss rppd w=0.5u l=196.6u b=0 m=1
X37 sump outn cap_cmim w=18.22u l=18.22u m=1
X38 r1dn1 r1dn2 vss rppd w=0.5u l=196.6u b=0 m=1
X39 sumn outp cap_cmim w=18.22u l=18.22u m=1
X40 r1dn2 r1dn3 vss rppd w=0.5u l=196.6u b=0 m=1
X41 rstb rst vss vss sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
X42 r1dn3 r1dn4 vss rppd w=0.5u l=196.6u b=0 m=1
X43 rstb rst vdd vdd sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
X44 outp rst outn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X45 outp rstb outn vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
X46 sump rst sumn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
X47 sump rstb sumn vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
C0 rstb vss 0.4f
C1 x5_body vss 0.2f
R0 x5_body vss 1e15
.ends
