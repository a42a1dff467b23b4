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

* OTA share
* The twelve OTA devices' output densities are added in power and referred
* to the input through the signal gain onoise/inoise. This already holds
* the noise gain of about 2 that R1 and C1 give the OTA's own noise.
setplot noise1
let gain = onoise_spectrum/inoise_spectrum
let ota_power = 0*onoise_spectrum
let ota_power = ota_power + onoise_n.xint1.xota.xmn1.nsg13_lv_nmos^2
let ota_power = ota_power + onoise_n.xint1.xota.xmp1.nsg13_lv_pmos^2
let ota_power = ota_power + onoise_n.xint1.xota.xmn2.nsg13_lv_nmos^2
let ota_power = ota_power + onoise_n.xint1.xota.xmp2.nsg13_lv_pmos^2
let ota_power = ota_power + onoise_n.xint1.xota.xmn3.nsg13_lv_nmos^2
let ota_power = ota_power + onoise_n.xint1.xota.xmp3.nsg13_lv_pmos^2
let ota_power = ota_power + onoise_n.xint1.xota.xmn4.nsg13_lv_nmos^2
let ota_power = ota_power + onoise_n.xint1.xota.xmp4.nsg13_lv_pmos^2
let ota_power = ota_power + onoise_n.xint1.xota.xmn5.nsg13_lv_nmos^2
let ota_power = ota_power + onoise_n.xint1.xota.xmp5.nsg13_lv_pmos^2
let ota_power = ota_power + onoise_n.xint1.xota.xmn6.nsg13_lv_nmos^2
let ota_power = ota_power + onoise_n.xint1.xota.xmp6.nsg13_lv_pmos^2
let ota_input = ota_power/gain^2
let ota_integral = integ(ota_input)
let noise_ota_uv = 1e6*sqrt(ota_integral[length(ota_integral) - 1])
let r1_power = 0*onoise_spectrum
let r1_power = r1_power + onoise_n.xint1.xr1ip1.nr1^2
let r1_power = r1_power + onoise_n.xint1.xr1ip2.nr1^2
let r1_power = r1_power + onoise_n.xint1.xr1ip3.nr1^2
let r1_power = r1_power + onoise_n.xint1.xr1ip4.nr1^2
let r1_power = r1_power + onoise_n.xint1.xr1ip5.nr1^2
let r1_power = r1_power + onoise_n.xint1.xr1in1.nr1^2
let r1_power = r1_power + onoise_n.xint1.xr1in2.nr1^2
let r1_power = r1_power + onoise_n.xint1.xr1in3.nr1^2
let r1_power = r1_power + onoise_n.xint1.xr1in4.nr1^2
let r1_power = r1_power + onoise_n.xint1.xr1in5.nr1^2
let r1_power = r1_power + onoise_n.xint1.xr1dp1.nr1^2
let r1_power = r1_power + onoise_n.xint1.xr1dp2.nr1^2
let r1_power = r1_power + onoise_n.xint1.xr1dp3.nr1^2
let r1_power = r1_power + onoise_n.xint1.xr1dp4.nr1^2
let r1_power = r1_power + onoise_n.xint1.xr1dp5.nr1^2
let r1_power = r1_power + onoise_n.xint1.xr1dn1.nr1^2
let r1_power = r1_power + onoise_n.xint1.xr1dn2.nr1^2
let r1_power = r1_power + onoise_n.xint1.xr1dn3.nr1^2
let r1_power = r1_power + onoise_n.xint1.xr1dn4.nr1^2
let r1_power = r1_power + onoise_n.xint1.xr1dn5.nr1^2
let r1_integral = integ(r1_power/gain^2)
let noise_r1_uv = 1e6*sqrt(r1_integral[length(r1_integral) - 1])

* Total
setplot noise2
let noise_total_uv = 1e6*inoise_total
let noise_ota_uv = noise1.noise_ota_uv
let noise_r1_uv = noise1.noise_r1_uv
print noise_total_uv noise_ota_uv noise_r1_uv
.endc

.end
