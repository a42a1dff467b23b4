* ----------------------------------------------------------------------------
* quantizer_loads.inc      The quantizer with the loads it drives in the loop
* ----------------------------------------------------------------------------

* The deck includes spice/quantizer.spice and spice/dac.spice, and drives
* clk, rst_n, x2p, x2n and vddq.
xq     clk rst_n x2p x2n d dn d3 d3n vddq 0  quantizer

* DAC1 and DAC2 on d and dn, DAC3 on d3 and d3n, each into its path resistor
vload  vddl   0      {vdd}
vrefh  refhs  0      {vrefh}
rrefh  refhs  refh   10
vrefl  refls  0      {vrefl}
rrefl  refls  refl   10
xdac1  d   dn   refh refl dac1p dac1n vddl 0  dac
xdac2  d   dn   refh refl dac2p dac2n vddl 0  dac
xdac3  d3  d3n  refh refl dac3p dac3n vddl 0  dac
r1p    dac1p  cmr    500k
r1n    dac1n  cmr    500k
r22p   dac2p  cmr    546k
r22n   dac2n  cmr    546k
r23p   dac3p  cmr    1.17meg
r23n   dac3n  cmr    1.17meg

* routes to the DACs in the integrators, about 100 um for d and dn
xwd    d      0      cparasitic  C=10f
xwdn   dn     0      cparasitic  C=10f
xwd3   d3     0      cparasitic  C=5f
xwd3n  d3n    0      cparasitic  C=5f

* decimator input register
xdec   bs bsn clk d rst_n vddl 0  sg13g2_dfrbp_1
