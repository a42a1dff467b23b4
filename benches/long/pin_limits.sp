MATIN DC accuracy at the largest source and reference impedances
* ----------------------------------------------------------------------------
* pin_limits.sp            DC accuracy at the largest pin impedances
* ----------------------------------------------------------------------------

.param vin_fs           = 0
.param vdd_start        = {vdd}
.param tramp            = 1n
.param trelease_min     = 1u
.param cycles           = 160
.param ripple           = 0
.param ripple_frequency = 10k

* Pin impedances
* The defaults are the testbench's own. A source resistance lowers the gain
* and a reference resistance raises it, so the rows move one at a time.
.param rsource    = 50
.param rreference = 10
.param cdecouple  = 100p
.csparam rsource    = {rsource}
.csparam rreference = {rreference}

.include ../include/modulator.inc

* Decoupling at the reference pins, after the source resistance
cdecoupleh refh 0 {cdecouple}
cdecouplel refl 0 {cdecouple}

* The source resistors of the testbench take the pin table's values before
* the run, which record.inc starts.
.control
alter rinp  = $&rsource
alter rinn  = $&rsource
alter rrefh = $&rreference
alter rrefl = $&rreference
let rinp_ohm  = @rinp[resistance]
let rrefh_ohm = @rrefh[resistance]
echo "source $&rinp_ohm ohm, reference $&rrefh_ohm ohm"
.endc

.include ../include/record.inc

.end
