* ----------------------------------------------------------------------------
* dac.spice                Differential 1-bit reference DAC
* ----------------------------------------------------------------------------

* outp takes dn rather than swapped references, because each switch passes
* refh on its PMOS-sized gate and refl on its NMOS-sized gate.
.subckt dac d dn refh refl outp outn vdd vss
xoutp     dn  refh refl outp vdd vss  dac_switch
xoutn     d   refh refl outn vdd vss  dac_switch
.ends dac
