quantizer input offset from two slow ramps
* ----------------------------------------------------------------------------
* quantizer_offset.sp      Comparator input offset from two ramps
* ----------------------------------------------------------------------------

.param vin_cm = {vcm}

.include ../spice/quantizer.spice
.include include/quantizer_input.inc

* The ramps run over +-range in ncycles decisions each, the falling one half a
* step apart from the rising one. Decisions 1 and 2 see -100 mV, so q is low
* when the rising ramp starts at decision 3.
.param range   = 16m
.param ncycles = 32
.param tup0    = {3*ts}
.param tup1    = {(3+ncycles)*ts}
.param tdown0  = {(5.5+ncycles)*ts}
.param tdown1  = {(5.5+2*ncycles)*ts}
.param tstop   = {(7+2*ncycles)*ts}

.csparam ts      = {ts}
.csparam vhalf   = {vdd/2}
.csparam tup0    = {tup0}
.csparam tdown0  = {tdown0}
.csparam tstop   = {tstop}

vdiff  diff   0      PWL(
+ 0                 -100m
+ {tup0-0.25*ts}    -100m   {tup0-0.25*ts+1n}  {-range}
+ {tup0}            {-range}
+ {tup1}            {range}
+ {tdown0}          {range}
+ {tdown1}          {-range}
+ )

* ----------------------------------------------------------------------------
* Quantizer
* ----------------------------------------------------------------------------

* The whole quantizer, so that the drawn block is simulated with its own
* wiring. The flip-flops cannot move the threshold, so the offset is read
* from the latch output q rather than from d.
xq       clk  vddq  x2p  x2n  d  dn  d3  d3n  vddq 0  quantizer

* ----------------------------------------------------------------------------
* Offset from the ramps
* ----------------------------------------------------------------------------

.control
save v(xq.q) v(x2p) v(x2n)
* Largest step 4 ns, in 0.63 to 0.77 of the time of a 1 ns step. Of the 40
* samples at tt, 39 kept their offsets within 0.00001 mV and one moved by
* 0.50 mV, half a ramp step, where a decision sat on its threshold. 10 ns
* stopped a sample at slow on a time step too small.
tran 1n $&tstop 0 4n

* The threshold lies between the last decision before q changes and the one
* that changes it, and q settles within a period of its rising edge. The mean
* over both ramps, whose grids are half a step apart, is the offset. Each
* event is preset to -1, and one still at -1 withholds the figure.
let x2d = v(x2p) - v(x2n)
let missing = 0
let tu = -1
let tw = -1
meas tran tu when v(xq.q)=$&vhalf rise=1 from=$&tup0 > /dev/null
meas tran tw when v(xq.q)=$&vhalf fall=1 from=$&tdown0 > /dev/null
if tu lt 0 | tw lt 0
  let missing = missing + 1
end
let ku = floor(tu/ts)
let kw = floor(tw/ts)
if ku lt (tup0/ts + 1) | kw lt (tdown0/ts + 1.5)
  echo "offset outside the ramp range"
  let missing = missing + 1
end
let ta = ku*ts
let tb = (ku - 1)*ts
let tc = kw*ts
let td = (kw - 1)*ts
meas tran up1 find x2d at=$&ta > /dev/null
meas tran up0 find x2d at=$&tb > /dev/null
meas tran down0 find x2d at=$&tc > /dev/null
meas tran down1 find x2d at=$&td > /dev/null
let offset_mv = 1e3*(up0 + up1 + down0 + down1)/4

echo "missing_events = $&missing"
if missing eq 0
  echo "offset_mv      = $&offset_mv"
end
.endc

.end
