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

* C2 = 2 pF per side as four 18.22 um units, crossed as in integrator1. The
* units are C1's, which the generator draws without raising its 30 um limit,
* and they let C2 be drawn as a common-centroid array.
xc2p1     sump    outn         cap_cmim  w=18.22u l=18.22u m=1
xc2p2     sump    outn         cap_cmim  w=18.22u l=18.22u m=1
xc2p3     sump    outn         cap_cmim  w=18.22u l=18.22u m=1
xc2p4     sump    outn         cap_cmim  w=18.22u l=18.22u m=1
xc2n1     sumn    outp         cap_cmim  w=18.22u l=18.22u m=1
xc2n2     sumn    outp         cap_cmim  w=18.22u l=18.22u m=1
xc2n3     sumn    outp         cap_cmim  w=18.22u l=18.22u m=1
xc2n4     sumn    outp         cap_cmim  w=18.22u l=18.22u m=1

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

.ends integrator2
