* ------------------------------------------------------------------------------
* eq1_tran.sp      Chopper efficiency from a transient of the switch cell
* ------------------------------------------------------------------------------

.param per=100u ton=2.34u tick=0.78u edge=10n
.param vref=1.5 vstep=0.1 rs=30meg ca=1p
.csparam per={per} vstep={vstep}

* ------------------------------------------------------------------------------
* Series-shunt chopper
* ------------------------------------------------------------------------------

.subckt chopper VS M REF GN1 GP1 GN2 GP2 GN3 GP3 VDDA VSS
RS  VS  IN  {rs}
X1  IN  M   GN1 GP1 VSS VDDA VSS sw_tg
X2  M   RC  GN2 GP2 VSS VDDA VSS sw_tg
RC  RC  REF {rs}
X3  M   REF GN3 GP3 VSS VDDA VSS sw_tg
CA  M   VSS {ca}
.ends chopper

* ------------------------------------------------------------------------------
* Supplies and gates
* ------------------------------------------------------------------------------

VDDA vdda 0 {vdd}
VSS  vss  0 0
VREF ref  0 {vref}
VSIG sig  0 {vref + vstep}

* Every edge is centred on its tick. Q3 starts the period closed, so its
* pulse runs from high to low and its period is half the chopper's.
VGN1 gn1 0 PULSE(0     {vdd} {tick - edge/2}           {edge} {edge} {per/2 - 2*tick - edge} {per})
VGP1 gp1 0 PULSE({vdd} 0     {tick - edge/2}           {edge} {edge} {per/2 - 2*tick - edge} {per})
VGN2 gn2 0 PULSE(0     {vdd} {per/2 + tick - edge/2}   {edge} {edge} {per/2 - 2*tick - edge} {per})
VGP2 gp2 0 PULSE({vdd} 0     {per/2 + tick - edge/2}   {edge} {edge} {per/2 - 2*tick - edge} {per})
VGN3 gn3 0 PULSE({vdd} 0     {ton/2 - edge/2}          {edge} {edge} {per/2 - ton - edge}    {per/2})
VGP3 gp3 0 PULSE(0     {vdd} {ton/2 - edge/2}          {edge} {edge} {per/2 - ton - edge}    {per/2})

* ------------------------------------------------------------------------------
* Copies with and without the signal
* ------------------------------------------------------------------------------

XS sig ms ref gn1 gp1 gn2 gp2 gn3 gp3 vdda vss chopper
XZ ref mz ref gn1 gp1 gn2 gp2 gn3 gp3 vdda vss chopper

* ------------------------------------------------------------------------------
* Fundamental of the difference over the third period
* ------------------------------------------------------------------------------

* Only the third period is stored, and linearize puts it on the 10 ns grid, so
* the mean of each product over the grid is the c1 integral over T. The grid
* holds both ends of the period, where Q3 holds the difference at zero.
.control
set num_threads=1
tran 10n 300u 200u 20n
linearize v(ms) v(mz)
let d = v(ms) - v(mz)
let phase = 2 * pi * time / per
let c1_re = mean(d * cos(phase))
let c1_im = -mean(d * sin(phase))
let eff_tran = sqrt(c1_re^2 + c1_im^2) / vstep
let first = time[0] * 1e6
let last = time[length(time) - 1] * 1e6
let points = length(time)
echo "window_start_us = $&first"
echo "window_stop_us = $&last"
echo "window_points = $&points"
echo "eff_tran = $&eff_tran"
.endc
.end
