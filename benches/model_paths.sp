MATIN loop path gains for the model
* ----------------------------------------------------------------------------
* model_paths.sp           Integrator path gains, leaks and delays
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

* Five excitations. At 10 kHz: the input, then the reference span with d3
* high and with d3 low, which tell DAC2 from DAC3, whose sign alone follows
* d3. At 1 MHz: a current into each summing node, where the integrators' own
* delay shows as excess phase. The summing node's gate capacitance must
* charge before the output moves, so that delay is longer than the OTA's
* open-loop unity-gain frequency suggests.
foreach case 1 2 3 4 5
  alterparam ac_in = 0
  alterparam ac_ref = 0
  alterparam d3_level = $&vdd_level
  set frequency = 10k
  set inject1 = 0
  set inject2 = 0
  if $case = 1
    set label = input
    alterparam ac_in = 1
  end
  if $case = 2
    set label = span_d3_high
    alterparam ac_ref = 1
  end
  if $case = 3
    set label = span_d3_low
    alterparam ac_ref = 1
    alterparam d3_level = 0
  end
  if $case = 4
    set label = inject1
    set frequency = 1meg
    set inject1 = 0.5
  end
  if $case = 5
    set label = inject2
    set frequency = 1meg
    set inject2 = 0.5
  end
  reset
  alter iinject1p acmag = $inject1
  alter iinject1n acmag = $inject1
  alter iinject1n acphase = 180
  alter iinject2p acmag = $inject2
  alter iinject2n acmag = $inject2
  alter iinject2n acphase = 180
  op
.include include/int_oppoint.inc
  echo "$&x1 $&x2 0 0 $&gate1 $&gate2" >> oppoint.txt
  ac lin 1 $frequency $frequency
  let x1_re = real(v(o1p) - v(o1n))
  let x1_im = imag(v(o1p) - v(o1n))
  let x2_re = real(v(o2p) - v(o2n))
  let x2_im = imag(v(o2p) - v(o2n))
  echo "$label $&x1_re $&x1_im $&x2_re $&x2_im" >> paths.txt
end
.endc

.end
