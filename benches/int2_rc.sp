MATIN R21 C2 and DAC path gains of the second integrator
* ----------------------------------------------------------------------------
* int2_rc.sp               R21 C2 and T-network ratios of integrator2
* ----------------------------------------------------------------------------

.include ../spice/integrator2.spice
.include include/hold.inc

* ----------------------------------------------------------------------------
* Supply, reset and sources
* ----------------------------------------------------------------------------

vsupply   vdd        0   {vdd}
vground   vss        0   0

vrst      rst_src    0   0
rrst      rst_src    rst     50

vinp      inp_src    0   dc {vcm} ac 0.5
rinp      inp_src    inp     50
vinn      inn_src    0   dc {vcm} ac 0.5 180
rinn      inn_src    inn     50

* DAC paths at mid-scale, so they load the summing nodes as in the loop.
* Each is driven in turn for its own response.
vdac2p    dac2p_src  0   dc {vcm} ac 0
rdac2p    dac2p_src  dac2p   50
vdac2n    dac2n_src  0   dc {vcm} ac 0 180
rdac2n    dac2n_src  dac2n   50
vdac3p    dac3p_src  0   dc {vcm} ac 0
rdac3p    dac3p_src  dac3p   50
vdac3n    dac3n_src  0   dc {vcm} ac 0 180
rdac3n    dac3n_src  dac3n   50

* ----------------------------------------------------------------------------
* Integrator with the quantizer input as its load
* ----------------------------------------------------------------------------

xint2     inp inn dac2p dac2n dac3p dac3n sump sumn sump sumn outp outn rst vdd vss  integrator2

* Quantizer input, an estimate of the comparator pair's gates and the route
cloadp    outp       0   20f
cloadn    outn       0   20f

xhold     outp outn sump sumn  hold target=0

.save v(inp) v(inn) v(dac2p) v(dac2n) v(dac3p) v(dac3n) v(outp) v(outn) v(sump) v(sumn)

.control
set num_threads=1

* Operating point
op
let x2_mv = 1000*(v(outp) - v(outn))
let gate2_mv = 1000*(v(sump) - v(sumn))
let out2_cm_mv = 500*(v(outp) + v(outn))
let sum2_cm_mv = 500*(v(sump) + v(sumn))
print x2_mv gate2_mv out2_cm_mv sum2_cm_mv
if abs(x2_mv) > 20
  echo "Error: x2 is more than 20 mV from its operating point"
  quit 1
end

* Response from the input pins at 50 kHz. R21 C2 is read from the imaginary
* part of 1/H alone. The DAC T-networks load the summing nodes to about
* 45 kohm, so the finite OTA gain puts the integrator's leak at 7 to 22 kHz
* over the corners and adds a real part to 1/H that would inflate a reading
* from |H| by up to 10 %.
ac lin 1 50k 50k
set input_plot = $curplot
let h_in = (v(outp) - v(outn))/(v(inp) - v(inn))
let leak = real(1/h_in)/abs(imag(1/h_in))
let tau_us = 1e6*abs(imag(1/h_in))/(2*pi*50e3)
print leak
echo "tau_us = $&tau_us"

* DAC2 path
alter vinp acmag = 0
alter vinn acmag = 0
alter vdac2p acmag = 0.5
alter vdac2n acmag = 0.5
ac lin 1 50k 50k
set dac2_plot = $curplot
let h_dac2 = (v(outp) - v(outn))/(v(dac2p) - v(dac2n))

* DAC3 path
alter vdac2p acmag = 0
alter vdac2n acmag = 0
alter vdac3p acmag = 0.5
alter vdac3n acmag = 0.5
ac lin 1 50k 50k
let h_dac3 = (v(outp) - v(outn))/(v(dac3p) - v(dac3n))

* Each path's gain against R21's is the ratio of its equivalent
* differential resistance to R21. Both paths meet R21 at the same summing
* nodes, so the OTA's finite gain cancels in the ratio.
let r22_ratio = abs({$input_plot}.h_in/{$dac2_plot}.h_dac2)
let r23_ratio = abs({$input_plot}.h_in/h_dac3)
let dac3_real = real(h_dac3/{$input_plot}.h_in)
let dac3_sign = dac3_real/abs(dac3_real)
let r22_phase_deg = 180/pi*cph({$input_plot}.h_in/{$dac2_plot}.h_dac2)
let r23_phase_deg = 180/pi*cph(-{$input_plot}.h_in/h_dac3)
print r22_phase_deg r23_phase_deg
echo "r22_ratio = $&r22_ratio"
echo "r23_ratio = $&r23_ratio"
echo "dac3_sign = $&dac3_sign"
.endc

.end
