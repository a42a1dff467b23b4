MATIN chopper switch pair on integrator1's summing nodes
* ----------------------------------------------------------------------------
* chopper_switch.sp        Chopper edge error against integrator1's state
* ----------------------------------------------------------------------------

* The input and DAC1 currents cancel at +FS and the hold sets x1, as in the
* offset bench. Four transmission gates, sized like integrator1's summing-node
* reset gate, join the summing nodes to the OTA gates straight or crossed.
* integrator1 joins its OTA outputs to C1 inside the cell, so only the input
* chopper can be placed. Its crossed state therefore inverts the loop, and the
* switches are crossed for a 3 ns pulse only, which gives two edges before the
* OTA runs far. x1 is read before the pulse and 20 ns after it, once the loop
* has settled again, and its change over both edges is the charge that they
* left on C1.
.param vin_dc    = 0.6
.param x1_target = 0
.param ac_in     = 0
.param ac_vdd    = 0
.param tpulse    = 3n
.param tedge     = 2n
.param tend      = 25n

.include ../spice/dac.spice
.include ../spice/integrator1.spice
.include include/hold.inc

* ----------------------------------------------------------------------------
* Supply, references, reset and input
* ----------------------------------------------------------------------------

vsupply   vdd       0   {vdd}
vground   vss       0   0

vrefh     refh_src  0   {vrefh}
rrefh     refh_src  refh  10
vrefl     refl_src  0   {vrefl}
rrefl     refl_src  refl  10

vrst      rst_src   0   0
rrst      rst_src   rst   50

vinp      inp_src   0   {vcm + vin_dc/2}
rinp      inp_src   in1p  50
vinn      inn_src   0   {vcm - vin_dc/2}
rinn      inn_src   in1n  50

* DAC1 held at +FS
vdata     data_src  0   {vdd}
rdata     data_src  data  50
vdatan    datan_src 0   0
rdatan    datan_src datan 50
xdac1     data datan refh refl dac1p dac1n vdd vss  dac

* ----------------------------------------------------------------------------
* Chopper clock
* ----------------------------------------------------------------------------

* clk high crosses the switches
vclk      clk_src   0   pulse(0 {vdd} {tedge - 100p} 200p 200p {tpulse - 200p} 1)
rclk      clk_src   clk   50
xinvclk1  phib      clk   vdd  vss  sg13g2_inv_1
xinvclk2  phi       phib  vdd  vss  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Input chopper
* ----------------------------------------------------------------------------

* Zero-volt sources read the current from each summing node into the switches
vmeterp   s1p       cp    0
vmetern   s1n       cn    0

* Straight pair, on while phib is high
xmsnp     cp   phib  g1p  vss  sg13_lv_nmos  w=4u l=0.13u ng=1 m=1
xmspp     cp   phi   g1p  vdd  sg13_lv_pmos  w=6u l=0.13u ng=1 m=1
xmsnn     cn   phib  g1n  vss  sg13_lv_nmos  w=4u l=0.13u ng=1 m=1
xmspn     cn   phi   g1n  vdd  sg13_lv_pmos  w=6u l=0.13u ng=1 m=1

* Crossed pair, on while phi is high
xmcnp     cp   phi   g1n  vss  sg13_lv_nmos  w=4u l=0.13u ng=1 m=1
xmcpp     cp   phib  g1n  vdd  sg13_lv_pmos  w=6u l=0.13u ng=1 m=1
xmcnn     cn   phi   g1p  vss  sg13_lv_nmos  w=4u l=0.13u ng=1 m=1
xmcpn     cn   phib  g1p  vdd  sg13_lv_pmos  w=6u l=0.13u ng=1 m=1

* ----------------------------------------------------------------------------
* integrator1 and its hold
* ----------------------------------------------------------------------------

xint1     in1p in1n dac1p dac1n s1p s1n g1p g1n o1p o1n rst vdd vss  integrator1
xhold1    o1p o1n s1p s1n  hold target={x1_target}

.nodeset v(o1p)={vdd/2} v(o1n)={vdd/2} v(s1p)={vcm} v(s1n)={vcm} v(g1p)={vcm} v(g1n)={vcm}

.save v(o1p) v(o1n) v(g1p) v(g1n) i(vmeterp) i(vmetern)

.control
echo -n "" > chopper_switch.txt
set index = 0
foreach target -0.12 -0.06 0 0.06 0.12
  alterparam x1_target = $target
  reset
  tran 5p 25n 0 10p
  let x1 = v(o1p) - v(o1n)
  let gate1 = v(g1p) - v(g1n)
  let qdiff = -(i(vmeterp) - i(vmetern))
  meas tran x1_before avg x1 from=1n to=1.8n
  meas tran x1_after avg x1 from=23n to=25n
  meas tran gate_before avg gate1 from=1n to=1.8n
  meas tran x1_high max x1 from=1.8n to=23n
  meas tran x1_low_dip min x1 from=1.8n to=23n
  meas tran charge integ qdiff from=1.8n to=25n
  let step_mv = 1000*(x1_after - x1_before)
  print step_mv

  * Each measure is removed after use, so one that finds nothing fails the echo
  echo "$target $&x1_before $&x1_after $&gate_before $&charge $&x1_high $&x1_low_dip" >> chopper_switch.txt
  if $index = 0
    set x1_low = "$&x1_before"
    set step_low = "$&step_mv"
  end
  if $index = 2
    set step_mid = "$&step_mv"
  end
  set x1_high_end = "$&x1_before"
  set step_high = "$&step_mv"
  let next = $index + 1
  set index = "$&next"
  unlet x1_before x1_after gate_before charge x1_high x1_low_dip step_mv
end

* Figures per edge, half the change over the pulse
let edge_gain = 1e-3*($step_high - $step_low)/($x1_high_end - $x1_low)/2
let edge_offset_mv = $step_mid/2
print edge_gain edge_offset_mv
.endc

.end
