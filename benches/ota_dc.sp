MATIN OTA DC transfer, hysteresis, net conductance and linear range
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

.save v(op) v(on) v(lp) v(ln) v(vd)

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

* The sweep reaches the rails at the lowest gain, so the walk below never
* stops at the end of the sweep.
dc vdiff2 -20m 20m 0.02m
let x = v(lp) - v(ln)
let slope = deriv(x)
let points = length(x)

* Centre where x crosses zero
let centre = 0
let index = 1
while index < points
  if x[index - 1] < 0
    if x[index] >= 0
      let centre = index
    end
  end
  let index = index + 1
end
let slope0 = slope[centre]
let out_cm = (v(lp)[centre] + v(ln)[centre])/2
let out_cm_mv = 1000*out_cm
let gain_centre_db = db(slope0)

* Walk outwards while the slope stays within 3 dB of the centre
let upper = centre
let inside = 1
while inside > 0
  if upper >= points - 1
    let inside = 0
  else
    if slope[upper + 1] < slope0/sqrt(2)
      let inside = 0
    else
      if slope[upper + 1] > slope0*sqrt(2)
        let inside = 0
      else
        let upper = upper + 1
      end
    end
  end
end
let lower = centre
let inside = 1
while inside > 0
  if lower <= 1
    let inside = 0
  else
    if slope[lower - 1] < slope0/sqrt(2)
      let inside = 0
    else
      if slope[lower - 1] > slope0*sqrt(2)
        let inside = 0
      else
        let lower = lower - 1
      end
    end
  end
end
let reach_up = max(abs(v(lp)[upper] - out_cm), abs(v(ln)[upper] - out_cm))
let reach_down = max(abs(v(lp)[lower] - out_cm), abs(v(ln)[lower] - out_cm))
let linear_mv = 1000*min(reach_up, reach_down)
let linear_up_mv = 1000*reach_up
let linear_down_mv = 1000*reach_down
print linear_mv linear_up_mv linear_down_mv out_cm_mv gain_centre_db
.endc

.end
