MATIN DAC switch on-resistance and delay on the drawn block
* ----------------------------------------------------------------------------
* dac_switching.sp         DAC switch resistance and delay, block alone
* ----------------------------------------------------------------------------

.include ../spice/dac.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* d rises at trise and falls half a clock period later, as FF1's output does
* when the bitstream toggles every period
.param tclk  = {1/fclk}
.param trise = 10n
.param tfall = {trise + tclk/2}
.csparam tstop = {tfall + 20n}

* Values for the measures
.csparam trise     = {trise}
.csparam tfall     = {tfall}
.csparam vhalf     = {vdd/2}
.csparam vmid      = {vcm}
.csparam vhigh     = {vrefh}
.csparam vlow      = {vrefl}
.csparam vdd_level = {vdd}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vsupply   vdd       0     {vdd}
vground   vss       0     0

* References through 10 ohm
vrefh     refh_src  0     {vrefh}
rrefh     refh_src  refh  10
vrefl     refl_src  0     {vrefl}
rrefl     refl_src  refl  10

* d and its complement through 50 ohm with 200 ps edges. The DC values set
* the state of each operating point and are moved between the two.
vd        d_src     0     dc 0 pulse(0 {vdd} {trise - 100p} 200p 200p {tclk/2 - 200p} {tclk})
rd        d_src     d     50
vdn       dn_src    0     dc {vdd} pulse({vdd} 0 {trise - 100p} 200p 200p {tclk/2 - 200p} {tclk})
rdn       dn_src    dn    50

* ----------------------------------------------------------------------------
* DAC and loads
* ----------------------------------------------------------------------------

xdac      d dn refh refl outp outn vdd vss  dac

* R1 into the first OTA's virtual ground, with its head
rloadp    outp      sump  500k
rloadn    outn      sumn  500k
vsump     sump      0     {vcm}
vsumn     sumn      0     {vcm}
xheadp    outp      0     cparasitic C=5f
xheadn    outn      0     cparasitic C=5f

* On-resistance probes, zero at DC
iprobep   0         outp  dc 0 ac 1
iproben   0         outn  dc 0 ac 1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* On-resistance
* ----------------------------------------------------------------------------

* Each path is read from AC at its operating point, as in dac_path: the
* probe current less the part that R1 takes, against the drop from the
* reference pin. With d low outp sits on refh and outn on refl, and the
* other way round with d high.
op
if (abs(v(outp) - vhigh) > 5m) | (abs(v(outn) - vlow) > 5m)
  echo "Error: the outputs are not on their references with d low"
  quit 1
end
ac lin 1 1 1
let ron_p_refh = real((v(outp) - v(refh))/(1 - i(vsump)))
let ron_n_refl = real((v(outn) - v(refl))/(1 - i(vsumn)))

* Each ac run opens a new plot, so the first pair is kept as variables
set ron_p_refh = $&ron_p_refh
set ron_n_refl = $&ron_n_refl

alter vd dc = $&vdd_level
alter vdn dc = 0
op
if (abs(v(outp) - vlow) > 5m) | (abs(v(outn) - vhigh) > 5m)
  echo "Error: the outputs are not on their references with d high"
  quit 1
end
ac lin 1 1 1
let ron_p_refl = real((v(outp) - v(refl))/(1 - i(vsump)))
let ron_n_refh = real((v(outn) - v(refh))/(1 - i(vsumn)))

echo "on-resistance, outp side: refh gate $ron_p_refh ohm, refl gate $&ron_p_refl ohm"
echo "on-resistance, outn side: refh gate $&ron_n_refh ohm, refl gate $ron_n_refl ohm"
compose ron_all values $ron_p_refh $&ron_p_refl $&ron_n_refh $ron_n_refl
let ron_ohm = vecmax(ron_all)
print ron_ohm

* ----------------------------------------------------------------------------
* Delay
* ----------------------------------------------------------------------------

alter vd dc = 0
alter vdn dc = $&vdd_level
save v(d) v(outp) v(outn)
tran 1p $&tstop 0 20p

let rise_from = trise - 1n
let rise_to   = trise + 5n
let fall_from = tfall - 1n
let fall_to   = tfall + 5n
meas tran edge_rise when v(d)=$&vhalf rise=1 from=$&rise_from to=$&rise_to > /dev/null
meas tran edge_fall when v(d)=$&vhalf fall=1 from=$&fall_from to=$&fall_to > /dev/null

* Output crossings of the common mode
meas tran cross_p_rise when v(outp)=$&vmid fall=1 from=$&rise_from to=$&rise_to > /dev/null
meas tran cross_n_rise when v(outn)=$&vmid rise=1 from=$&rise_from to=$&rise_to > /dev/null
meas tran cross_p_fall when v(outp)=$&vmid rise=1 from=$&fall_from to=$&fall_to > /dev/null
meas tran cross_n_fall when v(outn)=$&vmid fall=1 from=$&fall_from to=$&fall_to > /dev/null

let delay_p_rise = cross_p_rise - edge_rise
let delay_n_rise = cross_n_rise - edge_rise
let delay_p_fall = cross_p_fall - edge_fall
let delay_n_fall = cross_n_fall - edge_fall
echo "delay, rising d: outp $&delay_p_rise s, outn $&delay_n_rise s"
echo "delay, falling d: outp $&delay_p_fall s, outn $&delay_n_fall s"
compose delays values $&delay_p_rise $&delay_n_rise $&delay_p_fall $&delay_n_fall
let delay_ns = 1e9*vecmax(delays)
print delay_ns
.endc

.end
