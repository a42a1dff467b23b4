MATIN first-integrator supply rejection at 10 kHz
* ----------------------------------------------------------------------------
* psr.sp                   First-integrator supply rejection at 10 kHz
* ----------------------------------------------------------------------------

.param vin_dc    = 0.6
.param x1_target = 0
.param x2_target = 0
.param ac_in     = 0
.param ac_vdd    = 0

.include include/int_chain.inc

.save v(o1p) v(o1n) v(o2p) v(o2n) v(g1p) v(g1n) v(g2p) v(g2n)

.control
echo -n "" > oppoint.txt
echo -n "" > psr.txt
echo -n "" > gm.txt

* MOS devices of integrator1
* The names come from the netlist that this run simulates, because an
* extracted integrator1 renames its devices. The pair shares are formed from
* their gm by the post script.
set devices = ( `python3 $ROOT/matin/netlist.py cells.spice integrator1 xint1` )

* Three x1 operating points
* At half scale the DAC2 and DAC3 currents hold a mean x1 of about 59 mV in
* the loop, and supply-driven gain changes only show away from zero.
foreach target -0.059 0 0.059
  alterparam x1_target = $target
  alterparam ac_in = 0
  alterparam ac_vdd = 0
  reset
  op
.include include/int_oppoint.inc
  echo "$&x1 $&x2 $target 0 $&gate1 $&gate2" >> oppoint.txt
  set x1_op = "$&x1"
  set x2_op = "$&x2"
  set gate1_op = "$&gate1"

  * Device gm at this point
  * A name that ngspice does not know leaves no vector and no error, so the
  * vector is removed after each use and an unknown device fails the echo.
  foreach device $devices
    let gm_device = @{$device}[gm]
    echo "$target $device $&gm_device" >> gm.txt
    unlet gm_device
  end

  * Gain from the input
  alterparam ac_in = 1
  reset
  ac lin 1 10k 10k
  let a_in = mag(v(o1p) - v(o1n))
  set a_in_value = "$&a_in"

  * Gain from the supply
  alterparam ac_in = 0
  alterparam ac_vdd = 1
  reset
  ac lin 1 10k 10k
  let a_vdd = mag(v(o1p) - v(o1n))
  set a_vdd_value = "$&a_vdd"
  let psr_point_db = db($a_in_value/a_vdd)
  print psr_point_db
  echo "$target $x1_op $x2_op $gate1_op $a_in_value $a_vdd_value" >> psr.txt
end
.endc

.end
