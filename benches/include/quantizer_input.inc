* ----------------------------------------------------------------------------
* quantizer_input.inc      Clock and x2 source for the quantizer benches
* ----------------------------------------------------------------------------

* Parameters set by the deck before this file: vin_cm (input common mode).
* The deck drives node diff with the differential input.

.param ts = {1/fclk}

vq     vddq   0      {vdd}

vclk   clks   0      PULSE(0 {vdd} 0 200p 200p {ts/2-200p} {ts})
rclk   clks   clk    50

* The input common mode follows integrator2's output and is set apart from
* vcm, which stays the return of the summing node and the DAC loads.
bsrcp  srcp   0      V = {vin_cm} + 0.5*v(diff)
bsrcn  srcn   0      V = {vin_cm} - 0.5*v(diff)
vcmr   cmr    0      {vcm}

* OTA output resistance, integrating capacitor and summing node of each side
rotap  srcp   x2p    3k
c2p    x2p    sump   2p
csump  sump   0      1p
r21p   sump   cmr    200k
rotan  srcn   x2n    3k
c2n    x2n    sumn   2p
csumn  sumn   0      1p
r21n   sumn   cmr    200k
