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

* C1 = 2 pF, crossed so that x1 integrates +(inp - inn)
xc1p      sump    outn         cap_cmim  w=36.5u l=36.5u m=1
xc1n      sumn    outp         cap_cmim  w=36.5u l=36.5u m=1

xota      gp gn outp outn vdd vss  ota

* ----------------------------------------------------------------------------
* Reset gates
* ----------------------------------------------------------------------------

xrstinv   rstb    rst     vdd  vss  sg13g2_inv_1

xmrpn     sump    rst     outn vss  sg13_lv_nmos  w=1u l=0.13u ng=1 m=1
xmrpp     sump    rstb    outn vdd  sg13_lv_pmos  w=2u l=0.13u ng=1 m=1
xmrnn     sumn    rst     outp vss  sg13_lv_nmos  w=1u l=0.13u ng=1 m=1
xmrnp     sumn    rstb    outp vdd  sg13_lv_pmos  w=2u l=0.13u ng=1 m=1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* Summing nodes carry two resistor heads and a reset gate on about 50 um of
* metal. The outputs add the C1 plate lead and the route to R21.
xwsp      sump    vss  cparasitic  C=5f
xwsn      sumn    vss  cparasitic  C=5f
xwop      outp    vss  cparasitic  C=10f
xwon      outn    vss  cparasitic  C=10f

.ends integrator1
