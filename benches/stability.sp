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

* tv = -v(sum)/v(gate) with voltage injection and ti = i(into sum side)/
* i(into gate side) with current injection, so that T = (tv*ti - 1)/(tv + ti
* + 2). Each loop is taken in its own mode on both sides of the break.

* ----------------------------------------------------------------------------
* Differential loops
* ----------------------------------------------------------------------------

* Integrator1, voltage injection
alter vbreak1p acmag = 0.5
alter vbreak1n acmag = 0.5
alter vbreak1n acphase = 180
ac dec 20 1k 5g
let tv = -(v(s1p) - v(s1n))/(v(g1p) - v(g1n))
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
alter iinject1p acmag = 0
alter iinject1n acmag = 0

* Integrator2, voltage injection
alter vbreak2p acmag = 0.5
alter vbreak2n acmag = 0.5
alter vbreak2n acphase = 180
ac dec 20 1k 5g
let tv = -(v(s2p) - v(s2n))/(v(g2p) - v(g2n))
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
alter iinject2p acmag = 0
alter iinject2n acmag = 0

* ----------------------------------------------------------------------------
* Common-mode loops
* ----------------------------------------------------------------------------

* Symmetric injection at the same breaks, equal phase on both sides. The
* output common mode returns to the gates through C1 (C2) and the load
* inverters, while the resistor network holds the gates at DC. A differential
* part above 1% of the common-mode one means the injection is not symmetric.

* Integrator1, voltage injection
alter vbreak1p acmag = 0.5
alter vbreak1n acmag = 0.5
alter vbreak1n acphase = 0
ac dec 20 1k 5g
let tv = -(v(s1p) + v(s1n))/(v(g1p) + v(g1n))
let skew = vecmax(abs((v(g1p) - v(g1n))/(v(g1p) + v(g1n))))
if skew > 0.01
  echo "Error: the common-mode injection into integrator1 is not symmetric"
  quit 1
end
alter vbreak1p acmag = 0
alter vbreak1n acmag = 0

* Integrator1, current injection
alter iinject1p acmag = 0.5
alter iinject1n acmag = 0.5
alter iinject1n acphase = 0
ac dec 20 1k 5g
let ix = -(i(vbreak1p) + i(vbreak1n))
let ti = (1 - ix)/ix
let tv = ac5.tv
wrdata cmloop1.txt tv ti
alter iinject1p acmag = 0
alter iinject1n acmag = 0

* Integrator2, voltage injection
alter vbreak2p acmag = 0.5
alter vbreak2n acmag = 0.5
alter vbreak2n acphase = 0
ac dec 20 1k 5g
let tv = -(v(s2p) + v(s2n))/(v(g2p) + v(g2n))
let skew = vecmax(abs((v(g2p) - v(g2n))/(v(g2p) + v(g2n))))
if skew > 0.01
  echo "Error: the common-mode injection into integrator2 is not symmetric"
  quit 1
end
alter vbreak2p acmag = 0
alter vbreak2n acmag = 0

* Integrator2, current injection
alter iinject2p acmag = 0.5
alter iinject2n acmag = 0.5
alter iinject2n acphase = 0
ac dec 20 1k 5g
let ix = -(i(vbreak2p) + i(vbreak2n))
let ti = (1 - ix)/ix
let tv = ac7.tv
wrdata cmloop2.txt tv ti
.endc

.end
