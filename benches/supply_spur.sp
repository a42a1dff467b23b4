MATIN supply-ripple spur of the whole modulator
* ----------------------------------------------------------------------------
* supply_spur.sp           Bitstream with a sine ripple on VDD
* ----------------------------------------------------------------------------

* The ripple runs from the start, through reset and the settling cycles.
* 10.24 MHz over 10 kHz is exactly 1024 cycles, so the record holds whole
* ripple periods, and so does 5.13 MHz against fs/2.
.param vin_fs           = 0.37
.param vdd_start        = {vdd}
.param tramp            = 1n
.param trelease_min     = 1u
.param settle_cycles    = 64
.param record_cycles    = 1024
.param cycles           = {settle_cycles + record_cycles}
.param ripple           = 20m
.param ripple_frequency = 10k

.csparam tstop          = {tstop}
.csparam tmax           = {tmax}

.include include/modulator.inc

.control
tran 0.5n $&tstop 0 $&tmax
linearize v(clk) v(rst_n) v(bs)
wrdata bitstream.txt v(clk) v(rst_n) v(bs)
rusage all
.endc

.end
