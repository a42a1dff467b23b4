MATIN start-up from a supply ramp
* ----------------------------------------------------------------------------
* startup.sp               Cycles to normal operation after power-up
* ----------------------------------------------------------------------------

* The input is present before the supply ramps, and reset is held low through
* the ramp and for 1 us after it.
.param vin_fs       = 0
.param vdd_start    = 0
.param tramp        = 2u
.param trelease_min = {tramp + 1u}
.param cycles       = 96
.param ripple      = 0
.param ripple_frequency = 10k

.include include/modulator.inc
.include include/record.inc

.end
