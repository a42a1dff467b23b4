* ----------------------------------------------------------------------------
* modulator.inc            Modulator testbench sources and load
* ----------------------------------------------------------------------------

.include ../../spice/modulator.spice

* Bench timing
* Reset is released a quarter period after the first falling clock edge that
* keeps it low for at least trelease_min. FF1 takes the falling edge and FF2,
* the comparator and the decimator the rising one, so a release on either
* edge would be a recovery race. Cycle 1 is the rising edge at tfirst, and
* the run ends half a period after cycle cycles + 1.
.param tclk     = {1/fclk}
.param trelease = {(ceil(trelease_min/tclk - 0.75) + 0.75)*tclk + 100p}
.param tfirst   = {trelease + tclk/4}
.param tstop    = {tfirst + (cycles + 0.5)*tclk}

* Supply, with a ripple in series
vsupply   vdd_dc 0 pwl(0 {vdd_start} {tramp} {vdd})
vripple   vdd vdd_dc sin(0 {ripple} {ripple_frequency})

* References through 10 ohm
* They ramp with the supply, because a reference above VDD forward-biases the
* DAC switches' PMOS drain junctions into the n-well.
vrefh     refh_src 0 pwl(0 {vrefh*vdd_start/vdd} {tramp} {vrefh})
rrefh     refh_src refh 10
vrefl     refl_src 0 pwl(0 {vrefl*vdd_start/vdd} {tramp} {vrefl})
rrefl     refl_src refl 10

* Differential input through 50 ohm
vinp      inp_src 0 {vcm + vin_fs*(vrefh - vrefl)/2}
rinp      inp_src inp 50
vinn      inn_src 0 {vcm - vin_fs*(vrefh - vrefl)/2}
rinn      inn_src inn 50

* Clock and reset through 50 ohm, 200 ps edges
* The clock swing follows the supply, as it would from logic on the same rail.
vclkunit  clk_unit 0 pulse(0 1 0 200p 200p {tclk/2 - 200p} {tclk})
bclk      clk_src 0 v = v(clk_unit)*v(vdd)
rclk      clk_src clk 50
brst      rst_src 0 v = v(vdd)*(time > trelease - 100p ? min(1, (time - trelease + 100p)/200p) : 0)
rrst      rst_src rst_n 50

* Modulator
xmod      inp inn refh refl clk rst_n bs vdd 0 modulator

* Decimator input register as the bitstream load
* Its supply follows vdd through its own source, so the power bench counts
* the modulator alone.
eload     vdd_load 0 vdd 0 1
xload     load_q load_qn clk bs rst_n vdd_load 0 sg13g2_dfrbp_1

.save v(clk) v(rst_n) v(bs) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n) i(vsupply)
* Largest step 1 ns, for every modulator bench, the supply benches' own
* transient included. Against 0.5 ns it kept the dc_error, startup and power
* figures of their clean-clone runs in 0.54 to 0.63 of the time; 2 ns stopped
* a supply run on a time step too small (design notes, section 4).
.param tmax = 1n
.tran 0.5n {tstop} 0 {tmax}
