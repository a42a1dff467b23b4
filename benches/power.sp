MATIN supply power at mid-scale input
* ----------------------------------------------------------------------------
* power.sp                 Average supply power with the clock running
* ----------------------------------------------------------------------------

.param vin_fs       = 0
.param vdd_start    = {vdd}
.param tramp        = 1n
.param trelease_min = 1u
.param cycles       = 96
.param ripple      = 0
.param ripple_frequency = 10k

.include include/modulator.inc

* Window
* Cycles 33 to 96 after reset release: past start-up, 64 whole periods.
.param tfrom = {tfirst + 32*tclk}
.param tto   = {tfirst + 96*tclk}

.meas tran supply_current avg i(vsupply) from={tfrom} to={tto}
.meas tran power_mw param='-supply_current*vdd*1e3'

.end
