* ----------------------------------------------------------------------------
* hold.inc                 Bench-only differential DC hold of an integrator
* ----------------------------------------------------------------------------

* The error x - target is filtered by an L-R low-pass at 10 uHz and fed back
* as equal and opposite currents into the summing nodes. Only the
* differential output is sensed, so the OTA gate common mode is left to the
* resistor network exactly as in the loop. At DC the L is a short and the
* hold gain is 10 mS, so the operating point sits within a fraction of a mV
* of its target. Above 10 Hz the path is over 100 Mohm, more than 200 times R1.
* The filter resistor is noiseless, because its thermal noise would otherwise
* reach the summing nodes through the 10 mS sources.
.subckt hold outp outn sump sumn target=0
bsense    error   0       v = v(outp, outn) - target
lfilter   error   filtered  15915
rfilter   filtered  0     1  noisy=0
gsump     sump    0       filtered 0  10m
gsumn     0       sumn    filtered 0  10m
.ends hold
