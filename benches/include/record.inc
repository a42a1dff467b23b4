* ----------------------------------------------------------------------------
* record.inc               Modulator waveforms for the Python measures
* ----------------------------------------------------------------------------

.control
run
linearize v(clk) v(rst_n) v(bs) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n)
wrdata modulator.txt v(clk) v(rst_n) v(bs) v(xmod.x1p) v(xmod.x1n) v(xmod.x2p) v(xmod.x2n)
.endc
