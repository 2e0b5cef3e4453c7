* ------------------------------------------------------------------------------
* dfrtp_energy.sp      Energy a clock cycle of one dfrtp_1 clocked alone
* ------------------------------------------------------------------------------

* The runner adds the two flip-flops XD0 and XD1 and the cell's subcircuit.
* Each flip-flop has a supply of its own; D is held low on XD0 and high on
* XD1, so Q holds and only the clock toggles.
.param period=20n edge=100p lead=2 cycles=10
.param start={lead * period + period / 4} stop={start + cycles * period}
.param quiet={stop + period} end={stop + 3 * period}
.csparam period={period} cycles={cycles} start={start} stop={stop} quiet={quiet} end={end} vdd={vdd}

* With a 2 ps step the kit cell's energy holds within 0.1 % of a run at a 1 ps
* step and reltol = 1e-6; a 10 ps step reads it 1.2 % low.
.options reltol=1e-4 method=gear

* ------------------------------------------------------------------------------
* Supplies, clock, reset and data
* ------------------------------------------------------------------------------

VDD0 vddd0 0 {vdd}
VDD1 vddd1 0 {vdd}
VSSD vssd  0 0
VDH  dhigh 0 {vdd}

* lead + cycles clock pulses of 100 ps edges, the first rise at half a period;
* the clock then stays low for the leakage.
VCLK clk 0 PULSE(0 {vdd} {period / 2 - edge / 2} {edge} {edge} {period / 2 - edge} {period} {lead + cycles})

* Reset is released an eighth of a period after the start
VRST reset_b 0 PWL(0 0 {period / 8} 0 {period / 8 + edge} {vdd})

* ------------------------------------------------------------------------------
* Energy a cycle
* ------------------------------------------------------------------------------

* The window starts a quarter period after a rising edge's period begins, with
* the clock low, and holds cycles whole periods after lead settling ones. The
* leakage is read with the clock low after the last pulse, and taken off.
.control
set num_threads=1
tran 2p $&end
meas tran q0_all integ i(VDD0) from=$&start to=$&stop
meas tran q1_all integ i(VDD1) from=$&start to=$&stop
meas tran i0_leak avg i(VDD0) from=$&quiet to=$&end
meas tran i1_leak avg i(VDD1) from=$&quiet to=$&end
let window = stop - start
let d_low_cycle_fj = (-q0_all + i0_leak * window) * vdd / cycles * 1e15
let d_high_cycle_fj = (-q1_all + i1_leak * window) * vdd / cycles * 1e15
let d_low_leak_na = -i0_leak * 1e9
let d_high_leak_na = -i1_leak * 1e9
echo "d_low_cycle_fj = $&d_low_cycle_fj"
echo "d_high_cycle_fj = $&d_high_cycle_fj"
echo "d_low_leak_na = $&d_low_leak_na"
echo "d_high_leak_na = $&d_high_leak_na"
.endc
.end
