* ----------------------------------------------------------------------------
* integrator1.spice        First active-RC integrator of the loop
* ----------------------------------------------------------------------------

* sump and sumn are joined to gp and gn only in the modulator, so the
* stability bench can break the loop on this cell.
.subckt integrator1 inp inn dacp dacn sump sumn gp gn outp outn rst vdd vss

* ----------------------------------------------------------------------------
* Input and DAC1 resistors
* ----------------------------------------------------------------------------

* Five 100 kohm rppd units per path (R1 = 500 kohm)
xr1ip1    inp     r1ip1   vss  rppd  w=0.5u l=196.6u b=0 m=1
xr1ip2    r1ip1   r1ip2   vss  rppd  w=0.5u l=196.6u b=0 m=1
xr1ip3    r1ip2   r1ip3   vss  rppd  w=0.5u l=196.6u b=0 m=1
xr1ip4    r1ip3   r1ip4   vss  rppd  w=0.5u l=196.6u b=0 m=1
xr1ip5    r1ip4   sump    vss  rppd  w=0.5u l=196.6u b=0 m=1

xr1in1    inn     r1in1   vss  rppd  w=0.5u l=196.6u b=0 m=1
xr1in2    r1in1   r1in2   vss  rppd  w=0.5u l=196.6u b=0 m=1
xr1in3    r1in2   r1in3   vss  rppd  w=0.5u l=196.6u b=0 m=1
xr1in4    r1in3   r1in4   vss  rppd  w=0.5u l=196.6u b=0 m=1
xr1in5    r1in4   sumn    vss  rppd  w=0.5u l=196.6u b=0 m=1

xr1dp1    dacp    r1dp1   vss  rppd  w=0.5u l=196.6u b=0 m=1
xr1dp2    r1dp1   r1dp2   vss  rppd  w=0.5u l=196.6u b=0 m=1
xr1dp3    r1dp2   r1dp3   vss  rppd  w=0.5u l=196.6u b=0 m=1
xr1dp4    r1dp3   r1dp4   vss  rppd  w=0.5u l=196.6u b=0 m=1
xr1dp5    r1dp4   sump    vss  rppd  w=0.5u l=196.6u b=0 m=1

xr1dn1    dacn    r1dn1   vss  rppd  w=0.5u l=196.6u b=0 m=1
xr1dn2    r1dn1   r1dn2   vss  rppd  w=0.5u l=196.6u b=0 m=1
xr1dn3    r1dn2   r1dn3   vss  rppd  w=0.5u l=196.6u b=0 m=1
xr1dn4    r1dn3   r1dn4   vss  rppd  w=0.5u l=196.6u b=0 m=1
xr1dn5    r1dn4   sumn    vss  rppd  w=0.5u l=196.6u b=0 m=1

* ----------------------------------------------------------------------------
* Integrating capacitors and OTA
* ----------------------------------------------------------------------------

* C1 = 2 pF per side as four 18.22 um units, crossed so that x1 integrates
* +(inp - inn)
xc1p1     sump    outn         cap_cmim  w=18.22u l=18.22u m=1
xc1p2     sump    outn         cap_cmim  w=18.22u l=18.22u m=1
xc1p3     sump    outn         cap_cmim  w=18.22u l=18.22u m=1
xc1p4     sump    outn         cap_cmim  w=18.22u l=18.22u m=1
xc1n1     sumn    outp         cap_cmim  w=18.22u l=18.22u m=1
xc1n2     sumn    outp         cap_cmim  w=18.22u l=18.22u m=1
xc1n3     sumn    outp         cap_cmim  w=18.22u l=18.22u m=1
xc1n4     sumn    outp         cap_cmim  w=18.22u l=18.22u m=1

xota      gp gn outp outn vdd vss  ota

* ----------------------------------------------------------------------------
* Reset gates
* ----------------------------------------------------------------------------

* Reset joins outp to outn and sump to sumn. C1 then loses its differential
* charge but keeps its common-mode charge, so the outputs sit at their
* open-loop common mode during reset and do not relax after release. The
* summing-node gate carries the DAC1 and input currents at mid-rail, so it is
* three to four times wider than the output gate to keep C1's leftover charge small.
xrstinv   rstb    rst     vdd  vss  sg13g2_inv_1

xmron     outp    rst     outn vss  sg13_lv_nmos  w=1u l=0.13u ng=1 m=1
xmrop     outp    rstb    outn vdd  sg13_lv_pmos  w=2u l=0.13u ng=1 m=1
xmrsn     sump    rst     sumn vss  sg13_lv_nmos  w=4u l=0.13u ng=1 m=1
xmrsp     sump    rstb    sumn vdd  sg13_lv_pmos  w=6u l=0.13u ng=1 m=1

.ends integrator1
