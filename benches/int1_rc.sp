MATIN R1 C1 time constant of the first integrator
* ----------------------------------------------------------------------------
* int1_rc.sp               R1 C1 of integrator1 from its response in place
* ----------------------------------------------------------------------------

.param x1_target = 0
.csparam x1_target = {x1_target}

.include ../spice/integrator1.spice
.include include/hold.inc

* ----------------------------------------------------------------------------
* Supply, reset and sources
* ----------------------------------------------------------------------------

vsupply   vdd       0   {vdd}
vground   vss       0   0

vrst      rst_src   0   0
rrst      rst_src   rst   50

vinp      inp_src   0   dc {vcm} ac 0.5
rinp      inp_src   inp   50
vinn      inn_src   0   dc {vcm} ac 0.5 180
rinn      inn_src   inn   50

vdac      dac_src   0   {vcm}
rdacp     dac_src   dacp  50
rdacn     dac_src   dacn  50

* ----------------------------------------------------------------------------
* Integrator with R21 as its load
* ----------------------------------------------------------------------------

xint1     inp inn dacp dacn sump sumn sump sumn outp outn rst vdd vss  integrator1

xr21p1    outp      r21p    vss  rppd  w=0.5u l=196.6u b=0 m=1
xr21p2    r21p      next    vss  rppd  w=0.5u l=196.6u b=0 m=1
xr21n1    outn      r21n    vss  rppd  w=0.5u l=196.6u b=0 m=1
xr21n2    r21n      next    vss  rppd  w=0.5u l=196.6u b=0 m=1
vnext     next      0       {vcm}

xhold     outp outn sump sumn  hold target={x1_target}

.save v(inp) v(inn) v(outp) v(outn) v(sump) v(sumn)

.control

* Operating point
* The bench holds no second integrator, so its columns are written as zero.
op
let x1 = v(outp) - v(outn)
let gate1 = v(sump) - v(sumn)
let x1_mv = 1000*x1
let out1_cm_mv = 500*(v(outp) + v(outn))
let sum1_cm_mv = 500*(v(sump) + v(sumn))
print x1_mv out1_cm_mv sum1_cm_mv
echo "$&x1 0 $&x1_target 0 $&gate1 0" > oppoint.txt

* Response from the input pins
ac dec 20 10k 200k
let h = (v(outp) - v(outn))/(v(inp) - v(inn))
wrdata int1_rc.txt h
.endc

.end
