MATIN integrator loop stability by double injection
* ----------------------------------------------------------------------------
* stability.sp             Integrator loop gain at the sum-to-gate break
* ----------------------------------------------------------------------------

.param vin_dc    = 0.6
.param x1_target = 0
.param x2_target = 0
.param ac_in     = 0
.param ac_vdd    = 0
.csparam x1_target = {x1_target}
.csparam x2_target = {x2_target}

.include include/int_chain.inc

.save v(o1p) v(o1n) v(o2p) v(o2n) v(s1p) v(s1n) v(g1p) v(g1n) v(s2p) v(s2n) v(g2p) v(g2n)
+ i(vbreak1p) i(vbreak1n) i(vbreak2p) i(vbreak2n)

.control

* Operating point
op
.include include/int_oppoint.inc
echo "$&x1 $&x2 $&x1_target $&x2_target $&gate1 $&gate2" > oppoint.txt

* tv = -v(sum)/v(gate) with antisymmetric voltage injection, and
* ti = i(into sum side)/i(into gate side) with antisymmetric current
* injection, so that T = (tv*ti - 1)/(tv + ti + 2).

* Integrator1, voltage injection
alter vbreak1p acmag = 0.5
alter vbreak1n acmag = 0.5
alter vbreak1n acphase = 180
ac dec 20 1k 5g
let tv = -(v(s1p) - v(s1n))/(v(g1p) - v(g1n))
let a_place = (v(o1p) - v(o1n))/(v(g1p) - v(g1n))
alter vbreak1p acmag = 0
alter vbreak1n acmag = 0

* Integrator1, current injection
alter iinject1p acmag = 0.5
alter iinject1n acmag = 0.5
alter iinject1n acphase = 180
ac dec 20 1k 5g
let ix = -(i(vbreak1p) - i(vbreak1n))
let ti = (1 - ix)/ix
let tv = ac1.tv
wrdata loop1.txt tv ti
let c_gate = imag(ix/(v(g1p) - v(g1n)))/(2*pi*frequency)
let t_est_db = db(ac1.a_place*2p/(2p + c_gate))
meas ac cross1_est_hz when t_est_db = 0 fall = last
alter iinject1p acmag = 0
alter iinject1n acmag = 0

* Integrator2, voltage injection
alter vbreak2p acmag = 0.5
alter vbreak2n acmag = 0.5
alter vbreak2n acphase = 180
ac dec 20 1k 5g
let tv = -(v(s2p) - v(s2n))/(v(g2p) - v(g2n))
let a_place = (v(o2p) - v(o2n))/(v(g2p) - v(g2n))
alter vbreak2p acmag = 0
alter vbreak2n acmag = 0

* Integrator2, current injection
alter iinject2p acmag = 0.5
alter iinject2n acmag = 0.5
alter iinject2n acphase = 180
ac dec 20 1k 5g
let ix = -(i(vbreak2p) - i(vbreak2n))
let ti = (1 - ix)/ix
let tv = ac3.tv
wrdata loop2.txt tv ti
let c_gate = imag(ix/(v(g2p) - v(g2n)))/(2*pi*frequency)
let t_est_db = db(ac3.a_place*2p/(2p + c_gate))
meas ac cross2_est_hz when t_est_db = 0 fall = last

* Expected crossover
* The estimate is the in-place OTA gain times the capacitive feedback factor
* C/(C + Cgate), with Cgate read from the current-injection run.
let cross1_est_mhz = ac2.cross1_est_hz/1e6
let cross2_est_mhz = cross2_est_hz/1e6
print cross1_est_mhz cross2_est_mhz
.endc

.end
