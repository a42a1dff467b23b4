MATIN DC accuracy of the whole modulator
* ----------------------------------------------------------------------------
* dc_accuracy.sp           Bitstream mean at a DC input
* ----------------------------------------------------------------------------

.param vin_fs      = 0
.param vdd_start   = {vdd}
.param tramp       = 1n
.param trelease_min = 1u
.param cycles      = 160
.param ripple      = 0
.param ripple_frequency = 10k

.include include/modulator.inc
.include include/record.inc

.end
