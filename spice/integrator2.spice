* ----------------------------------------------------------------------------
* integrator2.spice        Second active-RC integrator of the loop
* ----------------------------------------------------------------------------

.subckt integrator2 inp inn dac2p dac2n dac3p dac3n sump sumn gp gn outp outn rst vdd vss

* ----------------------------------------------------------------------------
* R21 from x1
* ----------------------------------------------------------------------------

* Two 100 kohm rppd units per side (R21 = 200 kohm)
xr21p1    inp     r21p1   vss  rppd  w=0.5u l=196.6u b=0 m=1
xr21p2    r21p1   sump    vss  rppd  w=0.5u l=196.6u b=0 m=1
xr21n1    inn     r21n1   vss  rppd  w=0.5u l=196.6u b=0 m=1
xr21n2    r21n1   sumn    vss  rppd  w=0.5u l=196.6u b=0 m=1

* ----------------------------------------------------------------------------
* DAC2 and DAC3 T-networks
* ----------------------------------------------------------------------------

* Each path is two 100 kohm arms with a shunt between the two sides' middle
* nodes. The shunt carries only differential current, so the transfer
* resistance is 200k + (100k)^2/(Rshunt/2) while the delay stays that of the
* 100 kohm arms (a few ns, against about 40 ns for a plain 1.17 Mohm).
* R22: shunt 57.8 kohm, 546 kohm differential
xr22p1    dac2p   r22p    vss  rppd  w=0.5u l=196.6u b=0 m=1
xr22p2    r22p    sump    vss  rppd  w=0.5u l=196.6u b=0 m=1
xr22n1    dac2n   r22n    vss  rppd  w=0.5u l=196.6u b=0 m=1
xr22n2    r22n    sumn    vss  rppd  w=0.5u l=196.6u b=0 m=1
xr22sh    r22p    r22n    vss  rppd  w=0.5u l=113.6u b=0 m=1

* R23: shunt 20.7 kohm, 1.17 Mohm differential, sign inverted
xr23p1    dac3p   r23p    vss  rppd  w=0.5u l=196.6u b=0 m=1
xr23p2    r23p    sumn    vss  rppd  w=0.5u l=196.6u b=0 m=1
xr23n1    dac3n   r23n    vss  rppd  w=0.5u l=196.6u b=0 m=1
xr23n2    r23n    sump    vss  rppd  w=0.5u l=196.6u b=0 m=1
xr23sh    r23p    r23n    vss  rppd  w=0.5u l=40.5u  b=0 m=1

* ----------------------------------------------------------------------------
* Integrating capacitors and OTA
* ----------------------------------------------------------------------------

* C2 = 2 pF, crossed as in integrator1
xc2p      sump    outn         cap_cmim  w=36.5u l=36.5u m=1
xc2n      sumn    outp         cap_cmim  w=36.5u l=36.5u m=1

xota      gp gn outp outn vdd vss  ota

* ----------------------------------------------------------------------------
* Reset gates
* ----------------------------------------------------------------------------

* Reset joins outp to outn and sump to sumn. C2 then loses its differential
* charge but keeps its common-mode charge, so the outputs sit at their
* open-loop common mode during reset and do not relax after release. The
* summing-node gate carries the DAC and R21 currents at mid-rail, so it is
* three to four times wider than the output gate to keep C2's leftover charge small.
xrstinv   rstb    rst     vdd  vss  sg13g2_inv_1

xmron     outp    rst     outn vss  sg13_lv_nmos  w=1u l=0.13u ng=1 m=1
xmrop     outp    rstb    outn vdd  sg13_lv_pmos  w=2u l=0.13u ng=1 m=1
xmrsn     sump    rst     sumn vss  sg13_lv_nmos  w=4u l=0.13u ng=1 m=1
xmrsp     sump    rstb    sumn vdd  sg13_lv_pmos  w=6u l=0.13u ng=1 m=1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

* Summing nodes gather four resistor heads and a reset gate on about 80 um
* of metal. The outputs add the OTA's own wiring (three drains and two gates
* on about 100 um), the C2 plate lead and the route to the comparator.
xwsp      sump    vss  cparasitic  C=8f
xwsn      sumn    vss  cparasitic  C=8f
xwop      outp    vss  cparasitic  C=20f
xwon      outn    vss  cparasitic  C=20f

.ends integrator2
