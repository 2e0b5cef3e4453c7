* ------------------------------------------------------------------------------
* q3_charge.sp      Charge Q3 puts on M at turn-off, one point
* ------------------------------------------------------------------------------

.param ref=0 vneg=-0.3 edge=20n start=50n settle=300n ca=1p
.param von={min(vdd, vneg + 5.5)}
.csparam stop={start + edge + settle}

* ------------------------------------------------------------------------------
* Supplies and gates
* ------------------------------------------------------------------------------

VDDA vdda 0    {vdd}
VREF ref  0    {ref}
VGN  gn   0    PWL(0 {von} {start} {von} {start + edge} {vneg})
VGP  gp   vdda PWL(0 {-vdd} {start} {-vdd} {start + edge} 0)

* ------------------------------------------------------------------------------
* Q3 from M to REF, wells on REF, M read through VM
* ------------------------------------------------------------------------------

XQ3  ref  b    gn gp ref ref 0 sw_tg
VM   b    m    0
CA   m    0    {ca}

* ------------------------------------------------------------------------------
* Turn-off and the charge through VM
* ------------------------------------------------------------------------------

* chgtol drops from its default of 1e-14 C, which leaves femtocoulomb charges
* outside the step control, and reltol goes to 1e-5, where the integral of
* i(VM) first matches the step on CA.
.option reltol=1e-5 chgtol=1e-19

.control
set num_threads=1
tran 1n $&stop 0 1n
let last = length(time) - 1
let q = integ(i(VM))
let fc = q[last] * 1e15
let mv = (v(m)[last] - v(ref)[last]) * 1e3
echo "q3_charge_fc = $&fc"
echo "q3_step_mv = $&mv"
.endc
.end
