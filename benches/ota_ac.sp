MATIN OTA gain and unity-gain frequency in integrator1
* ----------------------------------------------------------------------------
* ota_ac.sp                OTA gain with the integrator loop open
* ----------------------------------------------------------------------------

.param vin_dc    = 0.6
.param x1_target = 0
.param x2_target = 0
.param ac_in     = 0
.param ac_vdd    = 0
.csparam x1_target = {x1_target}
.csparam x2_target = {x2_target}

.include include/int_chain.inc

* Gates driven, loop open for AC
.param gate_drive1 = 1

* ----------------------------------------------------------------------------
* Replica of the OTA input on the summing nodes
* ----------------------------------------------------------------------------

* With the loop open the summing nodes must still carry the gate load of the
* OTA, Miller part and gate wiring included, so a second integrator1 puts its
* gates there. Its outputs follow the real ones through unity buffers, which
* gives its gate-drain capacitance the same voltage as in the closed loop, and
* its resistors end on a quiet 0.6 V so that it draws nothing from the input.
xreplica  rep_end rep_end rep_end rep_end rep_sump rep_sumn s1p s1n rep_outp rep_outn rst vdd vss  integrator1
erepp     rep_outp  0  o1p  0  1
erepn     rep_outn  0  o1n  0  1
vrepend   rep_end   0  {vcm}

.save v(o1p) v(o1n) v(g1p) v(g1n) v(o2p) v(o2n) v(g2p) v(g2n)

.control
set wr_singlescale

* Operating point
op
.include include/int_oppoint.inc
echo "$&x1 $&x2 $&x1_target $&x2_target $&gate1 $&gate2" > oppoint.txt

* Gain with the loop open
* The hold is below 1e-9 S at 1 kHz and the OTA pole sits above 500 kHz, so
* A(f) is flat where the sweep starts.
ac dec 20 1k 2g
let a1 = (v(o1p) - v(o1n))/(v(g1p) - v(g1n))
wrdata ota_ac.txt a1
let gain_first_db = db(a1[0])
print gain_first_db
.endc

.end
