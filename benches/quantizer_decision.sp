quantizer decision time at +-1 mV on the drawn block
* ----------------------------------------------------------------------------
* quantizer_decision.sp    Comparator decision time at +-1 mV
* ----------------------------------------------------------------------------

.include ../spice/quantizer.spice
.include ../spice/dac.spice
.include ../build/xschem/dac_switch.spice

.param vin_cm = {vcm}

.include include/quantizer_input.inc

.param trel  = {10.75*ts + 100p}
.param tstop = {15*ts}

.csparam ts    = {ts}
.csparam vhalf = {vdd/2}
.csparam tstop = {tstop}

* ----------------------------------------------------------------------------
* Reset
* ----------------------------------------------------------------------------

* Released a quarter period after falling edge 10, clear of both clock edges
vrst   rsts   0      PWL(0 0 {trel-100p} 0 {trel+100p} {vdd})
rrst   rsts   rst_n  50

* ----------------------------------------------------------------------------
* Input sequence
* ----------------------------------------------------------------------------

* +1 mV through decision 11, then -1, +1, -1 mV, each set a quarter period
* before its rising edge. Steps of 2 mV keep the slow relaxation of the
* summing node, which follows large steps, far below the input.
vdiff  diff   0      PWL(
+ 0            1m
+ {11.75*ts}   1m     {11.75*ts+1n}  -1m
+ {12.75*ts}   -1m    {12.75*ts+1n}  1m
+ {13.75*ts}   1m     {13.75*ts+1n}  -1m
+ )

* ----------------------------------------------------------------------------
* Quantizer and loads
* ----------------------------------------------------------------------------

.include include/quantizer_loads.inc

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
save v(clk) v(d) v(xq.q) v(xq.xdecide.outp) v(xq.xdecide.outn)
tran 0.5n $&tstop

let outlow = (v(xq.xdecide.outp) + v(xq.xdecide.outn) - abs(v(xq.xdecide.outp) - v(xq.xdecide.outn)))/2

* Decisions 11 to 14 at +1, -1, +1 and -1 mV. The latch output q is read
* before the falling edge and d after it. Each event is preset to -1, and
* one still at -1 withholds the figure.
compose expect values 1 0 1 0
let missing = 0
let sign_errors = 0
let decision_ns = 0
let i = 0
while i lt 4
  let k = 11 + i
  let tfrom = (k - 0.25)*ts
  let tq = (k + 0.45)*ts
  let td = (k + 0.9)*ts
  let tclk = -1
  let tout = -1
  let qk = -1
  let dk = -1
  meas tran tclk when v(clk)=$&vhalf rise=1 from=$&tfrom > /dev/null
  meas tran tout when outlow=$&vhalf fall=1 from=$&tfrom > /dev/null
  meas tran qk find v(xq.q) at=$&tq > /dev/null
  meas tran dk find v(d) at=$&td > /dev/null
  if tclk lt 0 | tout lt 0 | qk lt -0.5 | dk lt -0.5
    let missing = missing + 1
  end
  let want = expect[i]
  let sign_errors = sign_errors + ((qk gt vhalf) ne want) + ((dk gt vhalf) ne want)
  let decision_ns = max(decision_ns, 1e9*(tout - tclk))
  let i = i + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

* The decision time stands only when every decision has its sign
echo "missing_events = $&missing"
echo "sign_errors    = $&sign_errors"
if missing eq 0 & sign_errors eq 0
  echo "decision_ns    = $&decision_ns"
end
.endc

.end
