MATIN first-integrator input-referred noise in 20 kHz
* ----------------------------------------------------------------------------
* noise.sp                 First-integrator input-referred noise
* ----------------------------------------------------------------------------

.param vin_dc    = 0.6
.param x1_target = 0
.param x2_target = 0
.param ac_in     = 0
.param ac_vdd    = 0

.include include/int_chain.inc

.control
op

* Input-referred to vinp alone, which is the differential input because the
* circuit rejects the half volt of common mode that comes with it.
noise v(o1p, o1n) vinp dec 20 10 20k 1

* Device spectra
* The post script adds the OTA and R1 shares from every device's output
* density, found by the device kinds in integrator1's netlist, and refers them
* to the input through onoise/inoise. That gain already holds the noise gain
* of about 2 that R1 and C1 give the OTA's own noise.
setplot noise1
set filetype = ascii
write noise_spectra.raw

* Total
setplot noise2
let noise_total_uv = 1e6*inoise_total
print noise_total_uv
.endc

.end
