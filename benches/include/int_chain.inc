* ----------------------------------------------------------------------------
* int_chain.inc            Both integrators held at their operating points
* ----------------------------------------------------------------------------

* Parameters set by the deck before this file: vin_dc (differential input),
* x1_target, x2_target, ac_in (differential input AC) and ac_vdd. The model's
* path bench also moves ac_ref (reference span AC) and d3_level, which
* default here to a quiet reference and d3 high.

.param ac_ref   = 0
.param d3_level = {vdd}

.include ../../spice/dac.spice
.include ../../spice/integrator1.spice
.include ../../spice/integrator2.spice
.include hold.inc

* ----------------------------------------------------------------------------
* Supply, references and reset
* ----------------------------------------------------------------------------

vsupply   vdd       0   dc {vdd} ac {ac_vdd}
vground   vss       0   0

vrefh     refh_src  0   dc {vrefh} ac {ac_ref/2}
rrefh     refh_src  refh  10
vrefl     refl_src  0   dc {vrefl} ac {ac_ref/2} 180
rrefl     refl_src  refl  10

vrst      rst_src   0   0
rrst      rst_src   rst   50

* ----------------------------------------------------------------------------
* Input through 50 ohm
* ----------------------------------------------------------------------------

vinp      inp_src   0   dc {vcm + vin_dc/2} ac {ac_in/2}
rinp      inp_src   in1p  50
vinn      inn_src   0   dc {vcm - vin_dc/2} ac {ac_in/2} 180
rinn      inn_src   in1n  50

* ----------------------------------------------------------------------------
* Static DACs, decision high
* ----------------------------------------------------------------------------

* d and d3 are held high, so DAC1 sits at +FS (dac1p = vrefl).
vdata     data_src  0   {vdd}
rdata     data_src  data  50
vdatan    datan_src 0   0
rdatan    datan_src datan 50
vdata3    data3_src  0  {d3_level}
rdata3    data3_src  data3  50
vdata3n   data3n_src 0  {vdd - d3_level}
rdata3n   data3n_src data3n 50

xdac1     data datan refh refl dac1p dac1n vdd vss  dac
xdac2     data datan refh refl dac2p dac2n vdd vss  dac
xdac3     data3 data3n refh refl dac3p dac3n vdd vss  dac

* ----------------------------------------------------------------------------
* Integrators
* ----------------------------------------------------------------------------

* The sum-to-gate breaks carry 0 V sources and idle current sources, which
* the stability bench drives.
xint1     in1p in1n dac1p dac1n s1p s1n g1p g1n o1p o1n rst vdd vss  integrator1
xint2     o1p o1n dac2p dac2n dac3p dac3n s2p s2n g2p g2n o2p o2n rst vdd vss  integrator2

* A deck that sets gate_drive1 = 1 after this file opens integrator1's break
* for AC alone. A 1 MH choke still closes it at DC, so the hold sets the same
* operating point, and vdrive1p and vdrive1n drive the gates through 1 F.
.param gate_drive1 = 0
.if (gate_drive1 == 1)
lchoke1p  g1p  s1p  1meg
lchoke1n  g1n  s1n  1meg
cdrive1p  g1p  drive1p  1
cdrive1n  g1n  drive1n  1
vdrive1p  drive1p  0  dc 0 ac 0.5
vdrive1n  drive1n  0  dc 0 ac 0.5 180
.else
vbreak1p  g1p  s1p  dc 0 ac 0
vbreak1n  g1n  s1n  dc 0 ac 0
.endif
iinject1p 0    s1p  dc 0 ac 0
iinject1n 0    s1n  dc 0 ac 0
vbreak2p  g2p  s2p  dc 0 ac 0
vbreak2n  g2n  s2n  dc 0 ac 0
iinject2p 0    s2p  dc 0 ac 0
iinject2n 0    s2n  dc 0 ac 0

xhold1    o1p o1n s1p s1n  hold target={x1_target}
xhold2    o2p o2n s2p s2n  hold target={x2_target}

* Starting point of the operating point
* A few mismatch samples otherwise converge on a second solution with x2
* railed, which the hold cannot leave, so every output starts at mid-supply
* and every summing node at the input common mode.
.nodeset v(o1p)={vdd/2} v(o1n)={vdd/2} v(o2p)={vdd/2} v(o2n)={vdd/2}
.nodeset v(s1p)={vcm} v(s1n)={vcm} v(s2p)={vcm} v(s2n)={vcm}
