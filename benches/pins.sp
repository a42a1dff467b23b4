MATIN input resistance and reference load at the pins
* ----------------------------------------------------------------------------
* pins.sp                  Input resistance and reference load
* ----------------------------------------------------------------------------

.param vin_dc    = 0
.param vcm_step  = 0
.param x1_target = 0
.param x2_target = 0
.param vin_step  = 0.3
.param cm_step   = 0.05
.csparam x1_target = {x1_target}
.csparam x2_target = {x2_target}
.csparam vin_step  = {vin_step}
.csparam cm_step   = {cm_step}

.include ../spice/dac.spice
.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include include/hold.inc

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

* Reset holds both flip-flops low through the operating point and is released
* a quarter period after falling edge 2. d is high for one period from falling
* edge 4 and d3 follows one period later on the rising edges, so every edge of
* d and d3 is half a period from the next.
.param tclk   = {1/fclk}
.param trel   = {2.75*tclk + 100p}
.param tdata  = {3.75*tclk}
.csparam tstop = {6.5*tclk + 40n}

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

vsupply   vdd 0 {vdd}

* References through 10 ohm
vrefh     refh_src 0 {vrefh}
rrefh     refh_src refh 10
vrefl     refl_src 0 {vrefl}
rrefl     refl_src refl 10

* Input through 50 ohm
vinp      inp_src 0 {vcm + vcm_step + vin_dc/2}
rinp      inp_src in1p 50
vinn      inn_src 0 {vcm + vcm_step - vin_dc/2}
rinn      inn_src in1n 50

* Clock, reset and data through 50 ohm, 200 ps edges
vclk      clk_src 0 pulse(0 {vdd} 0 200p 200p {tclk/2 - 200p} {tclk})
rclk      clk_src clk 50
vrst      rst_src 0 pwl(0 0 {trel - 100p} 0 {trel + 100p} {vdd})
rrst      rst_src rst_n 50
vdata     data_src 0 pwl(0 0 {tdata} 0 {tdata + 200p} {vdd} {tdata + tclk} {vdd} {tdata + tclk + 200p} 0)
rdata     data_src data 50
vrstint   rstint_src 0 0
rrstint   rstint_src rst 50

* ----------------------------------------------------------------------------
* Flip-flops and DACs
* ----------------------------------------------------------------------------

* Clock buffers, flip-flops and d loads as in the quantizer and modulator
xclkinv   clkb clk vdd 0                    sg13g2_inv_1
xclkbuf   clkc clk vdd 0                    sg13g2_buf_1
xff1      d dn clkb data rst_n vdd 0        sg13g2_dfrbp_1
xff2      d3 d3n clkc d rst_n vdd 0         sg13g2_dfrbp_1
xdload    dload dloadn clk d rst_n vdd 0    sg13g2_dfrbp_1
xbs       bs d vdd 0                        sg13g2_buf_1

xdac1     d dn refh refl dac1p dac1n vdd 0     dac
xdac2     d dn refh refl dac2p dac2n vdd 0     dac
xdac3     d3 d3n refh refl dac3p dac3n vdd 0   dac

* ----------------------------------------------------------------------------
* Integrators at their operating points
* ----------------------------------------------------------------------------

xint1     in1p in1n dac1p dac1n g1p g1n g1p g1n o1p o1n rst vdd 0  integrator1
xint2     o1p o1n dac2p dac2n dac3p dac3n g2p g2n g2p g2n o2p o2n rst vdd 0  integrator2

* The hold's inductor keeps its current through the transient, so d and d3
* must leave their reset state for one period only. x1 then steps by about
* 120 mV and stays within the linear range.
xhold1    o1p o1n g1p g1n  hold target={x1_target}
xhold2    o2p o2n g2p g2n  hold target={x2_target}

.nodeset v(o1p)={vdd/2} v(o1n)={vdd/2} v(o2p)={vdd/2} v(o2n)={vdd/2}
.nodeset v(g1p)={vcm} v(g1n)={vcm} v(g2p)={vcm} v(g2n)={vcm}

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

.control
set num_threads=1

* ----------------------------------------------------------------------------
* DC points
* ----------------------------------------------------------------------------

* Nominal, a differential step and a common-mode step of the input. Each line
* of pins_dc.txt holds the step, the pin voltages and the currents out of the
* input and reference sources.
op
.include include/int_oppoint.inc
echo "$&x1 $&x2 $&x1_target $&x2_target $&gate1 $&gate2" > oppoint.txt
let pin_p = v(in1p)
let pin_n = v(in1n)
let ip = -i(vinp)
let in = -i(vinn)
let irefh = -i(vrefh)
let irefl = -i(vrefl)
echo "0 0 $&pin_p $&pin_n $&ip $&in $&irefh $&irefl" > pins_dc.txt

alterparam vin_dc = $&vin_step
reset
op
let pin_p = v(in1p)
let pin_n = v(in1n)
let ip = -i(vinp)
let in = -i(vinn)
let irefh = -i(vrefh)
let irefl = -i(vrefl)
echo "$&vin_step 0 $&pin_p $&pin_n $&ip $&in $&irefh $&irefl" >> pins_dc.txt

alterparam vin_dc = 0
alterparam vcm_step = $&cm_step
reset
op
let pin_p = v(in1p)
let pin_n = v(in1n)
let ip = -i(vinp)
let in = -i(vinn)
let irefh = -i(vrefh)
let irefl = -i(vrefl)
echo "0 $&cm_step $&pin_p $&pin_n $&ip $&in $&irefh $&irefl" >> pins_dc.txt

* ----------------------------------------------------------------------------
* DAC edges
* ----------------------------------------------------------------------------

alterparam vcm_step = 0
reset
save v(d) v(d3) i(vrefh) i(vrefl)
tran 0.1n $&tstop 0 0.2n
let irefh = -i(vrefh)
let irefl = -i(vrefl)
wrdata pins_tran.txt v(d) v(d3) irefh irefl
.endc

.end
