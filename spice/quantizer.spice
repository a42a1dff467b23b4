* ----------------------------------------------------------------------------
* quantizer.spice          StrongARM quantizer with retiming flip-flops
* ----------------------------------------------------------------------------

.subckt quantizer_decision clk inp inn q qn clkb clkc vdd vss

* ----------------------------------------------------------------------------
* Clock buffers
* ----------------------------------------------------------------------------

* clkc carries the comparator tail, its four precharge gates and FF2 (about
* 10 fF). clkb is the only path into FF1, kept to one stage because d must
* follow the falling edge within 0.5 ns.
xclkbuf  clkc  clk  vdd vss  sg13g2_buf_1
xclkinv  clkb  clk  vdd vss  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Comparator and latch
* ----------------------------------------------------------------------------

xcmp     clkc  inp  inn  outp  outn  vdd vss  comparator
xlatch   outn  outp q    qn    vdd   vss      sr_latch

.ends quantizer_decision

.subckt quantizer clk rst_n inp inn d dn d3 d3n vdd vss

xdecide  clk  inp  inn  q  qn  clkb  clkc  vdd vss  quantizer_decision

* ----------------------------------------------------------------------------
* Retiming
* ----------------------------------------------------------------------------

* FF1 samples the latch on the falling clock edge, while the comparator is
* precharged and the latch holds. FF2 delays d by one period for DAC3.
xff1  d   dn   clkb  q  rst_n  vdd vss  sg13g2_dfrbp_1
xff2  d3  d3n  clkc  d  rst_n  vdd vss  sg13g2_dfrbp_1

.ends quantizer
