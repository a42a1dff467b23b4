MATIN loop path gains for the model
* ----------------------------------------------------------------------------
* model_paths.sp           Integrator path gains and leaks at 10 kHz
* ----------------------------------------------------------------------------

.param vin_dc    = 0.6
.param x1_target = 0
.param x2_target = 0
.param ac_in     = 0
.param ac_vdd    = 0
.csparam vdd_level = {vdd}

.include include/int_chain.inc

.save v(o1p) v(o1n) v(o2p) v(o2n) v(g1p) v(g1n) v(g2p) v(g2n)

.control
echo -n "" > oppoint.txt
echo -n "" > paths.txt

* Three excitations at 10 kHz: the input, the reference span with d3 high,
* and the reference span with d3 low. The last two tell DAC2 from DAC3,
* whose sign alone follows d3.
foreach case 1 2 3
  if $case = 1
    set label = input
    alterparam ac_in = 1
    alterparam ac_ref = 0
  else
    set label = span_d3_high
    alterparam ac_in = 0
    alterparam ac_ref = 1
  end
  if $case = 3
    set label = span_d3_low
    alterparam d3_level = 0
  end
  reset
  op
.include include/int_oppoint.inc
  echo "$&x1 $&x2 0 0 $&gate1 $&gate2" >> oppoint.txt
  ac lin 1 10k 10k
  let x1_re = real(v(o1p) - v(o1n))
  let x1_im = imag(v(o1p) - v(o1n))
  let x2_re = real(v(o2p) - v(o2n))
  let x2_im = imag(v(o2p) - v(o2n))
  echo "$label $&x1_re $&x1_im $&x2_re $&x2_im" >> paths.txt
end

* Integrator delay
* A current into each summing node at 1 MHz, where the integrators' own
* delay shows as excess phase. The summing node's gate capacitance must
* charge before the output moves, so the delay is longer than the OTA's
* open-loop unity-gain frequency suggests.
alterparam ac_ref = 0
alterparam d3_level = $&vdd_level
reset
foreach stage 1 2
  if $stage = 1
    alter iinject1p acmag = 0.5
    alter iinject1n acmag = 0.5
    alter iinject1n acphase = 180
  else
    alter iinject1p acmag = 0
    alter iinject1n acmag = 0
    alter iinject2p acmag = 0.5
    alter iinject2n acmag = 0.5
    alter iinject2n acphase = 180
  end
  ac lin 1 1meg 1meg
  let x1_re = real(v(o1p) - v(o1n))
  let x1_im = imag(v(o1p) - v(o1n))
  let x2_re = real(v(o2p) - v(o2n))
  let x2_im = imag(v(o2p) - v(o2n))
  echo "inject$stage $&x1_re $&x1_im $&x2_re $&x2_im" >> paths.txt
end
.endc

.end
