MATIN OTA gain and unity-gain frequency in integrator1
* ----------------------------------------------------------------------------
* ota_ac.sp                OTA gain and unity-gain frequency in place
* ----------------------------------------------------------------------------

.param vin_dc    = 0.6
.param x1_target = 0
.param x2_target = 0
.param ac_in     = 1
.param ac_vdd    = 0
.csparam x1_target = {x1_target}
.csparam x2_target = {x2_target}

.include include/int_chain.inc

.save v(o1p) v(o1n) v(g1p) v(g1n) v(o2p) v(o2n) v(g2p) v(g2n)

.control
set wr_singlescale

* Operating point
op
.include include/int_oppoint.inc
echo "$&x1 $&x2 $&x1_target $&x2_target $&gate1 $&gate2" > oppoint.txt

* Gain in place
* The hold is below 1e-9 S at 1 kHz and the OTA pole sits above 500 kHz, so
* A(f) is flat where the sweep starts.
ac dec 20 1k 2g
let a1 = (v(o1p) - v(o1n))/(v(g1p) - v(g1n))
wrdata ota_ac.txt a1
let gain_first_db = db(a1[0])
print gain_first_db
.endc

.end
