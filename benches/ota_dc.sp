MATIN OTA DC transfer, hysteresis, net conductance and linear ranges
* ----------------------------------------------------------------------------
* ota_dc.sp                Unloaded and loaded OTA DC behaviour
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and gate drive
* ----------------------------------------------------------------------------

vsupply   vdd   0   {vdd}
vground   vss   0   0
vgatecm   gcm   0   {vcm}

vdiff     vd    0   dc 0
egatep    gp    gcm  vd 0  0.5
egaten    gn    gcm  vd 0  -0.5

vdiff2    vd2   0   dc 0
egatep2   gp2   gcm  vd2 0  0.5
egaten2   gn2   gcm  vd2 0  -0.5

* Integrator2's gate common mode, set from the loaded run
vgatecm2  gcm2  0   {vcm}
vdiff3    vd3   0   dc 0
egatep3   gp3   gcm2 vd3 0  0.5
egaten3   gn3   gcm2 vd3 0  -0.5

* ----------------------------------------------------------------------------
* Unloaded OTA
* ----------------------------------------------------------------------------

* Outputs are unloaded. The current source measures the net differential
* output conductance.
xopen     gp gn op on vdd vss  ota
iprobe    op on  dc 0 ac 0

* ----------------------------------------------------------------------------
* Loaded OTA
* ----------------------------------------------------------------------------

* R21 runs into the second integrator's summing node, a differential
* virtual ground whose common mode is set by R21 and the two T-networks
* (200 kohm each to the 0.6 V references for common mode).
xload     gp2 gn2 lp ln vdd vss  ota
xr21p1    lp    r21p   vss  rppd  w=0.5u l=196.6u b=0 m=1
xr21p2    r21p  sum2   vss  rppd  w=0.5u l=196.6u b=0 m=1
xr21n1    ln    r21n   vss  rppd  w=0.5u l=196.6u b=0 m=1
xr21n2    r21n  sum2   vss  rppd  w=0.5u l=196.6u b=0 m=1
xwirep    lp    vss    cparasitic C=10f
xwiren    ln    vss    cparasitic C=10f
bsum2     sum2  0      v = (v(lp) + v(ln))/6 + 2*{vcm}/3

* ----------------------------------------------------------------------------
* Integrator2's OTA
* ----------------------------------------------------------------------------

xsecond   gp3 gn3 sp sn vdd vss  ota

.save v(op) v(on) v(lp) v(ln) v(vd) v(sp) v(sn) v(gcm) v(gcm2)

.control

* ----------------------------------------------------------------------------
* Hysteresis of the unloaded OTA
* ----------------------------------------------------------------------------

* The input at which x crosses each of five levels, up and down
dc vdiff -20m 20m 0.05m
let x = v(op) - v(on)
meas dc up_m2 find v(vd) when x = -0.2 cross = 1
meas dc up_m1 find v(vd) when x = -0.1 cross = 1
meas dc up_0  find v(vd) when x = 0    cross = 1
meas dc up_p1 find v(vd) when x = 0.1  cross = 1
meas dc up_p2 find v(vd) when x = 0.2  cross = 1

dc vdiff 20m -20m -0.05m
let x = v(op) - v(on)
meas dc down_m2 find v(vd) when x = -0.2 cross = 1
meas dc down_m1 find v(vd) when x = -0.1 cross = 1
meas dc down_0  find v(vd) when x = 0    cross = 1
meas dc down_p1 find v(vd) when x = 0.1  cross = 1
meas dc down_p2 find v(vd) when x = 0.2  cross = 1

let spread = vector(5)
let spread[0] = abs(dc1.up_m2 - down_m2)
let spread[1] = abs(dc1.up_m1 - down_m1)
let spread[2] = abs(dc1.up_0 - down_0)
let spread[3] = abs(dc1.up_p1 - down_p1)
let spread[4] = abs(dc1.up_p2 - down_p2)
let hysteresis_mv = 1000*vecmax(spread)
let offset_mv = 1000*dc1.up_0
print hysteresis_mv offset_mv

* ----------------------------------------------------------------------------
* Net output conductance of the unloaded OTA
* ----------------------------------------------------------------------------

* Taken where the differential output is balanced, so the OTA's own offset
* does not push it into saturation.
let balance = dc1.up_0
alter vdiff dc = balance
alter iprobe acmag = 1
ac lin 1 10 10
let gnet_us = -2e6/real(v(op) - v(on))
print gnet_us
alter iprobe acmag = 0
alter vdiff dc = 0

* ----------------------------------------------------------------------------
* Linear range with R21 as load
* ----------------------------------------------------------------------------

* The sweep reaches the rails at the lowest gain, so the walk never stops at
* the end of the sweep.
dc vdiff2 -20m 20m 0.02m
let out_p = v(lp)
let out_n = v(ln)
wrdata ota_dc_curve1.txt out_p out_n
.include include/linear_range.inc
let linear_mv = 1000*linear
let linear_up_mv = 1000*reach_up
let linear_down_mv = 1000*reach_down
let out_cm_mv = 1000*out_cm
let gain_centre_db = db(slope0)
print linear_mv linear_up_mv linear_down_mv out_cm_mv gain_centre_db

* ----------------------------------------------------------------------------
* Linear range of integrator2's OTA at its own gate bias
* ----------------------------------------------------------------------------

* R21 from x1 and the two T-networks to the DAC common mode set the gates at
* (x1_cm + 2 vcm)/3, with x1_cm the loaded OTA's output common mode above.
* The outputs see only C2 and the comparator's gates, so at DC they are open,
* the gain is the unloaded one and a finer step is needed.
let gate2_cm = (out_cm + 2*v(gcm)[0])/3
set gate2_value = "$&gate2_cm"
alter vgatecm2 dc = gate2_cm
dc vdiff3 -20m 20m 0.01m
let out_p = v(sp)
let out_n = v(sn)
wrdata ota_dc_curve2.txt out_p out_n
.include include/linear_range.inc
let gate2_cm_mv = 1000*$gate2_value
let linear2_mv = 1000*linear
let linear2_up_mv = 1000*reach_up
let linear2_down_mv = 1000*reach_down
let out2_cm_mv = 1000*out_cm
let gain2_centre_db = db(slope0)
print gate2_cm_mv linear2_mv linear2_up_mv linear2_down_mv out2_cm_mv gain2_centre_db
.endc

.end
