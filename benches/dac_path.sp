MATIN DAC path on-resistance, delay and reference glitch
* ----------------------------------------------------------------------------
* dac_path.sp              DAC switch resistance, delay and glitch
* ----------------------------------------------------------------------------

.include ../spice/dac.spice
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* Reset is held low for 1 us and released a quarter period after falling
* edge 10, clear of both flip-flops' active edges. The pattern starts two
* periods later. d holds for eight periods and d3 moves halfway between its
* edges, so each DAC current settles before the next path steps into the same
* summing node.
.param tclk   = {1/fclk}
.param trel   = {10.75*tclk + 100p}
.param tbegin = {10*tclk}
.param thold  = {8*tclk}
.param tdata1 = {tbegin + 2*tclk + 10n}
.param tdata3 = {tbegin + 6.5*tclk + 10n}
.csparam tstop = {tbegin + 27*tclk}

* Values for the measures
.csparam tclk      = {tclk}
.csparam tbegin    = {tbegin}
.csparam vhalf     = {vdd/2}
.csparam vmid      = {vcm}
.csparam vhigh     = {vrefh}
.csparam vlow      = {vrefl}
.csparam vdd_level = {vdd}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vsupply   vdd 0 {vdd}
vdac      vdd_dac 0 {vdd}

* References through 10 ohm
vrefh     refh_src 0 {vrefh}
rrefh     refh_src refh 10
vrefl     refl_src 0 {vrefl}
rrefl     refl_src refl 10

* Clock, reset and flip-flop data through 50 ohm, 200 ps edges
vclk      clk_src 0 pulse(0 {vdd} 0 200p 200p {tclk/2 - 200p} {tclk})
rclk      clk_src clk 50
vrst      rst_src 0 pwl(0 0 {trel - 100p} 0 {trel + 100p} {vdd})
rrst      rst_src rst_n 50
vdata1    data1_src 0 pulse(0 {vdd} {tdata1} 200p 200p {thold - 200p} {2*thold})
rdata1    data1_src data1 50
vdata3    data3_src 0 pulse(0 {vdd} {tdata3} 200p 200p {thold - 200p} {2*thold})
rdata3    data3_src data3 50

* ----------------------------------------------------------------------------
* DAC drivers
* ----------------------------------------------------------------------------

* FF1 retimes on the falling clock edge as in the quantizer. The extra
* flip-flop and buffer stand for the loads on d in the modulator.
xclkinv   clkb clk vdd 0                    sg13g2_inv_1
xff1      d dn clkb data1 rst_n vdd 0       sg13g2_dfrbp_1
xff2      d3 d3n clk data3 rst_n vdd 0      sg13g2_dfrbp_1
xdload    dload dloadn clk d rst_n vdd 0    sg13g2_dfrbp_1
xbs       bs d vdd 0                        sg13g2_buf_1

* ----------------------------------------------------------------------------
* DACs and loads
* ----------------------------------------------------------------------------

* The DACs have their own supply source for the power estimate.
xdac1     d dn refh refl dac1p dac1n vdd_dac 0     dac
xdac2     d dn refh refl dac2p dac2n vdd_dac 0     dac
xdac3     d3 d3n refh refl dac3p dac3n vdd_dac 0   dac

* Integrators with their summing nodes and OTA inputs held at 0.6 V by bench
* sources, so the source currents are the DAC path currents. The OTA inputs
* sit at the same 0.6 V, so C1, C2 and R21 carry no step of their own.
xint1     in1p in1n dac1p dac1n sum1p sum1n sum1p sum1n x1p x1n rst vdd 0 integrator1
xint2     x1p x1n dac2p dac2n dac3p dac3n sum2p sum2n sum2p sum2n x2p x2n rst vdd 0 integrator2
vsum1p    sum1p 0 {vcm}
vsum1n    sum1n 0 {vcm}
vsum2p    sum2p 0 {vcm}
vsum2n    sum2n 0 {vcm}

* Zero input and integrator reset released, through 50 ohm
vin       in_src 0 {vcm}
rin1p     in_src in1p 50
rin1n     in_src in1n 50
vrstint   rstint_src 0 0
rrstint   rstint_src rst 50

* Estimated wire loads between blocks, as in the modulator
xwire_d     d 0        cparasitic C=8f
xwire_dn    dn 0       cparasitic C=8f
xwire_d3    d3 0       cparasitic C=5f
xwire_d3n   d3n 0      cparasitic C=5f
xwire_1p    dac1p 0    cparasitic C=5f
xwire_1n    dac1n 0    cparasitic C=5f
xwire_2p    dac2p 0    cparasitic C=5f
xwire_2n    dac2n 0    cparasitic C=5f
xwire_3p    dac3p 0    cparasitic C=5f
xwire_3n    dac3n 0    cparasitic C=5f
xwire_refh  refh 0     cparasitic C=20f
xwire_refl  refl 0     cparasitic C=20f

* On-resistance probes, zero at DC
iprobe1p  0 dac1p dc 0 ac 1
iprobe1n  0 dac1n dc 0 ac 1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* On-resistance
* ----------------------------------------------------------------------------

* Reset holds d low at the operating point, so outp sits on refh and outn
* on refl. The resistance is taken from AC at that point, because the drop at
* the load current (about 0.2 mV) is below the voltage tolerance of a
* transient. The AC probe is a current into the output. AC on the references
* would also move the gate drive and read far too low.
op
if (abs(v(dac1p) - vhigh) > 5m) | (abs(v(dac1n) - vlow) > 5m) | (v(d) > 0.1)
  echo "Error: DAC1 is not at its reset state in the operating point"
  quit 1
end

ac lin 1 1 1
let ron_refh = real((v(dac1p) - v(refh))/(1 - i(vsum1p)))
let ron_refl = real((v(dac1n) - v(refl))/(1 - i(vsum1n)))
compose ron_both values $&ron_refh $&ron_refl
let ron_ohm = vecmax(ron_both)
echo "on-resistance: refh gate $&ron_refh ohm, refl gate $&ron_refl ohm"
print ron_ohm

* ----------------------------------------------------------------------------
* Transient
* ----------------------------------------------------------------------------

save v(clk) v(d) v(d3) v(dac1p) v(dac1n) v(dac2p) v(dac2n) v(dac3p) v(dac3n) v(refh) v(refl) i(vsum1p) i(vsum1n) i(vsum2p) i(vsum2n) i(vdac)
tran 0.1n $&tstop 0 0.5n

let t = tclk
let dfall  = tbegin + 10.5*t
let drise  = tbegin + 18.5*t
let d3fall = tbegin + 15*t
let d3rise = tbegin + 23*t
let dfall_to  = dfall + 3n
let drise_to  = drise + 3n
let d3fall_to = d3fall + 3n
let d3rise_to = d3rise + 3n

* Edges of d and d3
meas tran edge_dfall  when v(d)=$&vhalf  fall=1 from=$&dfall  to=$&dfall_to > /dev/null
meas tran edge_drise  when v(d)=$&vhalf  rise=1 from=$&drise  to=$&drise_to > /dev/null
meas tran edge_d3fall when v(d3)=$&vhalf fall=1 from=$&d3fall to=$&d3fall_to > /dev/null
meas tran edge_d3rise when v(d3)=$&vhalf rise=1 from=$&d3rise to=$&d3rise_to > /dev/null

* Output crossings of 0.6 V
meas tran cross_1p_dfall when v(dac1p)=$&vmid cross=1 from=$&dfall  to=$&dfall_to > /dev/null
meas tran cross_1n_dfall when v(dac1n)=$&vmid cross=1 from=$&dfall  to=$&dfall_to > /dev/null
meas tran cross_1p_drise when v(dac1p)=$&vmid cross=1 from=$&drise  to=$&drise_to > /dev/null
meas tran cross_1n_drise when v(dac1n)=$&vmid cross=1 from=$&drise  to=$&drise_to > /dev/null
meas tran cross_2p_dfall when v(dac2p)=$&vmid cross=1 from=$&dfall  to=$&dfall_to > /dev/null
meas tran cross_2n_dfall when v(dac2n)=$&vmid cross=1 from=$&dfall  to=$&dfall_to > /dev/null
meas tran cross_2p_drise when v(dac2p)=$&vmid cross=1 from=$&drise  to=$&drise_to > /dev/null
meas tran cross_2n_drise when v(dac2n)=$&vmid cross=1 from=$&drise  to=$&drise_to > /dev/null
meas tran cross_3p_fall  when v(dac3p)=$&vmid cross=1 from=$&d3fall to=$&d3fall_to > /dev/null
meas tran cross_3n_fall  when v(dac3n)=$&vmid cross=1 from=$&d3fall to=$&d3fall_to > /dev/null
meas tran cross_3p_rise  when v(dac3p)=$&vmid cross=1 from=$&d3rise to=$&d3rise_to > /dev/null
meas tran cross_3n_rise  when v(dac3n)=$&vmid cross=1 from=$&d3rise to=$&d3rise_to > /dev/null

let delay_1p_dfall = cross_1p_dfall - edge_dfall
let delay_1n_dfall = cross_1n_dfall - edge_dfall
let delay_1p_drise = cross_1p_drise - edge_drise
let delay_1n_drise = cross_1n_drise - edge_drise
let delay_2p_dfall = cross_2p_dfall - edge_dfall
let delay_2n_dfall = cross_2n_dfall - edge_dfall
let delay_2p_drise = cross_2p_drise - edge_drise
let delay_2n_drise = cross_2n_drise - edge_drise
let delay_3p_fall  = cross_3p_fall  - edge_d3fall
let delay_3n_fall  = cross_3n_fall  - edge_d3fall
let delay_3p_rise  = cross_3p_rise  - edge_d3rise
let delay_3n_rise  = cross_3n_rise  - edge_d3rise
compose delays values $&delay_1p_dfall $&delay_1n_dfall $&delay_1p_drise $&delay_1n_drise $&delay_2p_dfall $&delay_2n_dfall $&delay_2p_drise $&delay_2n_drise $&delay_3p_fall $&delay_3n_fall $&delay_3p_rise $&delay_3n_rise
let delay_ns = 1e9*vecmax(delays)
print delay_ns

* ----------------------------------------------------------------------------
* Current delay into the summing nodes
* ----------------------------------------------------------------------------

* Each window runs from the edge of d or d3 to just before the other path
* steps into the same summing node. The current must have settled by its end.
let isum1 = i(vsum1p) - i(vsum1n)
let isum2 = i(vsum2p) - i(vsum2n)
let end_dfall  = d3fall - 1n
let end_drise  = d3rise - 1n
let end_d3fall = drise - 1n
let end_d3rise = tbegin + 26.5*t - 1n
let before_dfall  = edge_dfall - 1n
let before_drise  = edge_drise - 1n
let before_d3fall = edge_d3fall - 1n
let before_d3rise = edge_d3rise - 1n
let late_dfall  = end_dfall - 50n
let late_drise  = end_drise - 50n
let late_d3fall = end_d3fall - 50n
let late_d3rise = end_d3rise - 50n

meas tran i1_start_fall find isum1 at=$&before_dfall > /dev/null
meas tran i1_late_fall  find isum1 at=$&late_dfall   > /dev/null
meas tran i1_end_fall   find isum1 at=$&end_dfall    > /dev/null
meas tran q1_fall       integ isum1 from=$&edge_dfall to=$&end_dfall > /dev/null
meas tran i1_start_rise find isum1 at=$&before_drise > /dev/null
meas tran i1_late_rise  find isum1 at=$&late_drise   > /dev/null
meas tran i1_end_rise   find isum1 at=$&end_drise    > /dev/null
meas tran q1_rise       integ isum1 from=$&edge_drise to=$&end_drise > /dev/null

meas tran i2_start_fall find isum2 at=$&before_dfall > /dev/null
meas tran i2_late_fall  find isum2 at=$&late_dfall   > /dev/null
meas tran i2_end_fall   find isum2 at=$&end_dfall    > /dev/null
meas tran q2_fall       integ isum2 from=$&edge_dfall to=$&end_dfall > /dev/null
meas tran i2_start_rise find isum2 at=$&before_drise > /dev/null
meas tran i2_late_rise  find isum2 at=$&late_drise   > /dev/null
meas tran i2_end_rise   find isum2 at=$&end_drise    > /dev/null
meas tran q2_rise       integ isum2 from=$&edge_drise to=$&end_drise > /dev/null

meas tran i3_start_fall find isum2 at=$&before_d3fall > /dev/null
meas tran i3_late_fall  find isum2 at=$&late_d3fall   > /dev/null
meas tran i3_end_fall   find isum2 at=$&end_d3fall    > /dev/null
meas tran q3_fall       integ isum2 from=$&edge_d3fall to=$&end_d3fall > /dev/null
meas tran i3_start_rise find isum2 at=$&before_d3rise > /dev/null
meas tran i3_late_rise  find isum2 at=$&late_d3rise   > /dev/null
meas tran i3_end_rise   find isum2 at=$&end_d3rise    > /dev/null
meas tran q3_rise       integ isum2 from=$&edge_d3rise to=$&end_d3rise > /dev/null

let step1_fall = i1_end_fall - i1_start_fall
let step1_rise = i1_end_rise - i1_start_rise
let step2_fall = i2_end_fall - i2_start_fall
let step2_rise = i2_end_rise - i2_start_rise
let step3_fall = i3_end_fall - i3_start_fall
let step3_rise = i3_end_rise - i3_start_rise
let moment1_fall = (i1_end_fall*(end_dfall - edge_dfall) - q1_fall)/step1_fall
let moment1_rise = (i1_end_rise*(end_drise - edge_drise) - q1_rise)/step1_rise
let moment2_fall = (i2_end_fall*(end_dfall - edge_dfall) - q2_fall)/step2_fall
let moment2_rise = (i2_end_rise*(end_drise - edge_drise) - q2_rise)/step2_rise
let moment3_fall = (i3_end_fall*(end_d3fall - edge_d3fall) - q3_fall)/step3_fall
let moment3_rise = (i3_end_rise*(end_d3rise - edge_d3rise) - q3_rise)/step3_rise

* Settling check, 50 ns before each window ends
let settle1_fall = abs((i1_end_fall - i1_late_fall)/step1_fall)
let settle1_rise = abs((i1_end_rise - i1_late_rise)/step1_rise)
let settle2_fall = abs((i2_end_fall - i2_late_fall)/step2_fall)
let settle2_rise = abs((i2_end_rise - i2_late_rise)/step2_rise)
let settle3_fall = abs((i3_end_fall - i3_late_fall)/step3_fall)
let settle3_rise = abs((i3_end_rise - i3_late_rise)/step3_rise)
compose settle values $&settle1_fall $&settle1_rise $&settle2_fall $&settle2_rise $&settle3_fall $&settle3_rise
if vecmax(settle) > 1e-3
  echo "Error: a DAC current has not settled within its window"
  quit 1
end

let dac1_delay_ns = 0.5e9*(moment1_fall + moment1_rise)
let dac2_delay_ns = 0.5e9*(moment2_fall + moment2_rise)
let dac3_delay_ns = 0.5e9*(moment3_fall + moment3_rise)
echo "current delay, falling and rising d: DAC1 $&moment1_fall $&moment1_rise s"
echo "current delay, falling and rising d: DAC2 $&moment2_fall $&moment2_rise s"
echo "current delay, falling and rising d3: DAC3 $&moment3_fall $&moment3_rise s"
print dac1_delay_ns
print dac2_delay_ns
print dac3_delay_ns

* Clock edges to d and d3
* FF1 takes the falling edge through the clock inverter, FF2 the rising one.
let clk_from_dfall  = dfall - 2n
let clk_from_drise  = drise - 2n
let clk_from_d3fall = d3fall - 2n
let clk_from_d3rise = d3rise - 2n
meas tran clk_dfall  when v(clk)=$&vhalf fall=1 from=$&clk_from_dfall  to=$&dfall_to > /dev/null
meas tran clk_drise  when v(clk)=$&vhalf fall=1 from=$&clk_from_drise  to=$&drise_to > /dev/null
meas tran clk_d3fall when v(clk)=$&vhalf rise=1 from=$&clk_from_d3fall to=$&d3fall_to > /dev/null
meas tran clk_d3rise when v(clk)=$&vhalf rise=1 from=$&clk_from_d3rise to=$&d3rise_to > /dev/null
let ff1_delay_ns = 0.5e9*(edge_dfall - clk_dfall + edge_drise - clk_drise)
let ff2_delay_ns = 0.5e9*(edge_d3fall - clk_d3fall + edge_d3rise - clk_d3rise)
print ff1_delay_ns
print ff2_delay_ns

* ----------------------------------------------------------------------------
* Reference glitch
* ----------------------------------------------------------------------------

let quiet = dfall - 5n
let last  = tbegin + 26.5*t - 5n
meas tran refh_base find v(refh) at=$&quiet > /dev/null
meas tran refh_max  max  v(refh) from=$&quiet to=$&last > /dev/null
meas tran refh_min  min  v(refh) from=$&quiet to=$&last > /dev/null
meas tran refl_base find v(refl) at=$&quiet > /dev/null
meas tran refl_max  max  v(refl) from=$&quiet to=$&last > /dev/null
meas tran refl_min  min  v(refl) from=$&quiet to=$&last > /dev/null
let refh_rise = refh_max - refh_base
let refh_drop = refh_base - refh_min
let refl_rise = refl_max - refl_base
let refl_drop = refl_base - refl_min
compose glitch values $&refh_rise $&refh_drop $&refl_rise $&refl_drop
echo "reference glitch: refh +$&refh_rise -$&refh_drop V, refl +$&refl_rise -$&refl_drop V"
let glitch_mv = 1e3*vecmax(glitch)
print glitch_mv

* ----------------------------------------------------------------------------
* Switching power
* ----------------------------------------------------------------------------

* Charge per edge of d (DAC1 and DAC2) and of d3 (DAC3), less leakage. The
* power assumes a d that toggles every period, the busiest bitstream.
let idac = -i(vdac)
let span = 30n
meas tran leakage find idac at=$&quiet > /dev/null
let from_dfall  = edge_dfall - 2n
let from_drise  = edge_drise - 2n
let from_d3fall = edge_d3fall - 2n
let from_d3rise = edge_d3rise - 2n
let to_dfall  = from_dfall + span
let to_drise  = from_drise + span
let to_d3fall = from_d3fall + span
let to_d3rise = from_d3rise + span
meas tran charge_dfall  integ idac from=$&from_dfall  to=$&to_dfall  > /dev/null
meas tran charge_drise  integ idac from=$&from_drise  to=$&to_drise  > /dev/null
meas tran charge_d3fall integ idac from=$&from_d3fall to=$&to_d3fall > /dev/null
meas tran charge_d3rise integ idac from=$&from_d3rise to=$&to_d3rise > /dev/null
let charge_edge = 0.5*(charge_dfall + charge_drise + charge_d3fall + charge_d3rise) - 2*leakage*span
let dac_power_uw = 1e6*vdd_level*(charge_edge/t + leakage)
print dac_power_uw
.endc

.end
