MATIN in-place input offset of integrator1's OTA
* ----------------------------------------------------------------------------
* offset.sp                In-place offset of integrator1's OTA
* ----------------------------------------------------------------------------

* The input and DAC1 currents cancel at +FS, and the holds keep x1 and x2 at
* zero, so the gate imbalance is the OTA's own input-referred offset.
.param vin_dc    = 0.6
.param x1_target = 0
.param x2_target = 0
.param ac_in     = 0
.param ac_vdd    = 0

.include include/int_chain.inc

.save v(o1p) v(o1n) v(g1p) v(g1n) v(o2p) v(o2n) v(g2p) v(g2n)

.control
op
.include include/int_oppoint.inc
echo "$&x1 $&x2 0 0 $&gate1 $&gate2" > oppoint.txt
.endc

.end
