quantizer decision time, retiming, sign, power and kickback
* ----------------------------------------------------------------------------
* quantizer.sp             Quantizer timing, sign, power and kickback
* ----------------------------------------------------------------------------

.include ../spice/quantizer.spice
.include ../spice/dac.spice

.param vin_cm = {vcm}

.include include/quantizer_input.inc

.param trel  = {10.75*ts + 100p}
.param tstop = {28*ts}

.csparam ts    = {ts}
.csparam vhalf = {vdd/2}
.csparam vsup  = {vdd}
.csparam tstop = {tstop}

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------

* Reset is held low for 1 us and released a quarter period after falling
* edge 10, clear of FF1's falling edge and of FF2's rising one. Decision 11,
* at the next rising edge, is the first that FF1 takes, at falling edge 11.
vrst   rsts   0      PWL(0 0 {trel-100p} 0 {trel+100p} {vdd})
rrst   rsts   rst_n  50

* ----------------------------------------------------------------------------
* Input sequence
* ----------------------------------------------------------------------------

* Differential input per decision. Decision k is taken at the rising edge k*ts.
* Its value is applied a quarter period earlier, away from the falling edge, so
* that the kickback of the precharge can be told from the input step.
vdiff  diff   0      PWL(
+ 0            0
+ {10.75*ts}   0      {10.75*ts+1n}  1m
+ {11.75*ts}   1m     {11.75*ts+1n}  -1m
+ {12.75*ts}   -1m    {12.75*ts+1n}  10m
+ {13.75*ts}   10m    {13.75*ts+1n}  -10m
+ {14.75*ts}   -10m   {14.75*ts+1n}  100m
+ {15.75*ts}   100m   {15.75*ts+1n}  -1m
+ {16.75*ts}   -1m    {16.75*ts+1n}  -100m
+ {17.75*ts}   -100m  {17.75*ts+1n}  1m
+ {18.75*ts}   1m     {18.75*ts+1n}  -10m
+ {19.75*ts}   -10m   {19.75*ts+1n}  10m
+ {20.75*ts}   10m    {20.75*ts+1n}  -100m
+ {21.75*ts}   -100m  {21.75*ts+1n}  100m
+ {22.75*ts}   100m   {22.75*ts+1n}  -1m
+ {23.75*ts}   -1m    {23.75*ts+1n}  1m
+ {24.75*ts}   1m     {24.75*ts+1n}  100m
+ {25.75*ts}   100m   {25.75*ts+1n}  -100m
+ )

* ----------------------------------------------------------------------------
* Quantizer and loads
* ----------------------------------------------------------------------------

.include include/quantizer_loads.inc

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
save v(clk) v(d) v(dn) v(d3) v(d3n) v(xq.xdecide.outp) v(xq.xdecide.outn) v(x2p) v(x2n) i(vq)
tran 1n $&tstop

* Intermediate measures print to /dev/null. Each is preset to -1, and one still
* at -1 afterwards counts as a missing event, which withholds its own figure.
let x2d = v(x2p) - v(x2n)
let x2c = (v(x2p) + v(x2n))/2
let outlow = (v(xq.xdecide.outp) + v(xq.xdecide.outn) - abs(v(xq.xdecide.outp) - v(xq.xdecide.outn)))/2

* ----------------------------------------------------------------------------
* Reset state
* ----------------------------------------------------------------------------

let miss_reset = 0
let dr = -1
let d3r = -1
meas tran dr find v(d) at=0.9u > /dev/null
meas tran d3r find v(d3) at=0.9u > /dev/null
if dr lt -0.5 | d3r lt -0.5
  let miss_reset = miss_reset + 1
end
let reset_errors = (dr gt vhalf) + (d3r gt vhalf)

* ----------------------------------------------------------------------------
* Sign of d and d3 for decisions 11 to 26
* ----------------------------------------------------------------------------

let miss_sign = 0
compose expect values 1 0 1 0 1 0 0 1 0 1 0 1 0 1 1 0
let sign_errors = 0
let k = 11
while k le 26
  let t1 = (k + 0.9)*ts
  let t3 = (k + 1.4)*ts
  let dk = -1
  let d3k = -1
  meas tran dk find v(d) at=$&t1 > /dev/null
  meas tran d3k find v(d3) at=$&t3 > /dev/null
  if dk lt -0.5 | d3k lt -0.5
    let miss_sign = miss_sign + 1
  end
  let want = expect[k - 11]
  let sign_errors = sign_errors + ((dk gt vhalf) ne want) + ((d3k gt vhalf) ne want)
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Decision time at +-1 mV
* ----------------------------------------------------------------------------

* Decisions 16, 18 and 23 follow a 100 mV decision of the other sign.
let miss_delay = 0
compose small values 11 12 16 18 23 24
let delay_ns = 0
let i = 0
while i lt length(small)
  let tfrom = (small[i] - 0.25)*ts
  let tclk = -1
  let tout = -1
  meas tran tclk when v(clk)=$&vhalf rise=1 from=$&tfrom > /dev/null
  meas tran tout when outlow=$&vhalf fall=1 from=$&tfrom > /dev/null
  if tclk lt 0 | tout lt 0
    let miss_delay = miss_delay + 1
  end
  let delay_ns = max(delay_ns, 1e9*(tout - tclk))
  let i = i + 1
end

* ----------------------------------------------------------------------------
* Kickback on the input at decisions 11 and 12
* ----------------------------------------------------------------------------

let kickback_mv = 0
let kickback_cm_mv = 0
let k = 11
while k le 12
  let tb = k*ts - 1n
  let te = (k + 0.7)*ts
  meas tran before find x2d at=$&tb > /dev/null
  meas tran high max x2d from=$&tb to=$&te > /dev/null
  meas tran low min x2d from=$&tb to=$&te > /dev/null
  meas tran before_cm find x2c at=$&tb > /dev/null
  meas tran high_cm max x2c from=$&tb to=$&te > /dev/null
  meas tran low_cm min x2c from=$&tb to=$&te > /dev/null
  let kickback_mv = max(kickback_mv, 1e3*max(high - before, before - low))
  let kickback_cm_mv = max(kickback_cm_mv, 1e3*max(high_cm - before_cm, before_cm - low_cm))
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Falling clock edge to d and dn
* ----------------------------------------------------------------------------

* d rises at the falling edge of decision 22 and falls at that of 26, both
* 100 mV steps, so that an offset cannot move the edge by a period.
let miss_d = 0
let d_delay_ns = 0
compose steps values 22 26
let i = 0
while i lt 2
  let k = steps[i]
  let tfrom = (k + 0.25)*ts
  let tclk = -1
  let td = -1
  let tdn = -1
  meas tran tclk when v(clk)=$&vhalf fall=1 from=$&tfrom > /dev/null
  meas tran td when v(d)=$&vhalf cross=1 from=$&tfrom > /dev/null
  meas tran tdn when v(dn)=$&vhalf cross=1 from=$&tfrom > /dev/null
  if tclk lt 0 | td lt 0 | tdn lt 0
    let miss_d = miss_d + 1
  end
  let d_delay_ns = max(d_delay_ns, 1e9*max(td - tclk, tdn - tclk))
  let i = i + 1
end

* ----------------------------------------------------------------------------
* Supply power over decisions 11 to 26
* ----------------------------------------------------------------------------

let tp0 = 11*ts
let tp1 = 27*ts
meas tran iavg avg i(vq) from=$&tp0 to=$&tp1 > /dev/null
let power_uw = -1e6*iavg*vsup

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let missing = miss_reset + miss_sign + miss_delay + miss_d
echo "missing_events = $&missing"
if miss_reset eq 0
  echo "reset_errors   = $&reset_errors"
end
if miss_sign eq 0
  echo "sign_errors    = $&sign_errors"
end
if miss_delay eq 0
  echo "delay_ns       = $&delay_ns"
end
echo "kickback_mv    = $&kickback_mv"
echo "kickback_cm_mv = $&kickback_cm_mv"
if miss_d eq 0
  echo "d_delay_ns     = $&d_delay_ns"
end
echo "power_uw       = $&power_uw"
.endc

.end
