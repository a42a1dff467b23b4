* ----------------------------------------------------------------------------
* modulator.spice          MATIN second-order CT delta-sigma modulator
* ----------------------------------------------------------------------------

.include integrator1.spice
.include integrator2.spice
.include quantizer.spice
.include dac.spice

.subckt modulator inp inn vrefh vrefl clk rst_n bs vdd vss

* Reset
xrst      rst rst_n vdd vss                         sg13g2_inv_1

* Loop filter
xint1     inp inn dac1p dac1n sum1p sum1n sum1p sum1n x1p x1n rst vdd vss    integrator1
xint2     x1p x1n dac2p dac2n dac3p dac3n sum2p sum2n sum2p sum2n x2p x2n rst vdd vss integrator2

* Quantizer and feedback
xquant    clk rst_n x2p x2n d dn d3 d3n vdd vss     quantizer
xdac1     d dn vrefh vrefl dac1p dac1n vdd vss      dac
xdac2     d dn vrefh vrefl dac2p dac2n vdd vss      dac
xdac3     d3 d3n vrefh vrefl dac3p dac3n vdd vss    dac

* Bitstream output
xbs       bs d vdd vss                              sg13g2_buf_1

* ----------------------------------------------------------------------------
* Routes between the blocks
* ----------------------------------------------------------------------------

* The blocks are drawn and extracted one by one, so the routes between them
* stay estimates, at 0.08 fF/um of Metal2 or Metal3. The floorplan places the two
* integrators side by side with the quantizer east of integrator2 and the
* three DACs in a row under the resistor heads.

* integrator1 outputs to integrator2's R21 heads, about 60 um
xwx1p     x1p vss   cparasitic C=5f
xwx1n     x1n vss   cparasitic C=5f

* integrator2 outputs to the comparator inputs, about 60 um
xwx2p     x2p vss   cparasitic C=5f
xwx2n     x2n vss   cparasitic C=5f

* DAC outputs up to the R1, R22 and R23 heads, about 60 um each
xwd1p     dac1p vss cparasitic C=5f
xwd1n     dac1n vss cparasitic C=5f
xwd2p     dac2p vss cparasitic C=5f
xwd2n     dac2n vss cparasitic C=5f
xwd3p     dac3p vss cparasitic C=5f
xwd3n     dac3n vss cparasitic C=5f

* d and dn from FF1 past DAC1 and DAC2 to the bitstream buffer, about 100 um
xwd       d vss     cparasitic C=8f
xwdn      dn vss    cparasitic C=8f

* d3 and d3n from FF2 to DAC3, about 60 um
xwd3      d3 vss    cparasitic C=5f
xwd3b     d3n vss   cparasitic C=5f

* Reference rails past the six DAC switches, about 250 um
xwrefh    vrefh vss cparasitic C=20f
xwrefl    vrefl vss cparasitic C=20f

* rst to both integrators' reset inverters, about 120 um
xwrst     rst vss   cparasitic C=10f

.ends modulator
