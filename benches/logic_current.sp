* ------------------------------------------------------------------------------
* logic_current.sp      VDDD current of the synthesised phase generator
* ------------------------------------------------------------------------------

* The runner sets ticks and adds phase_gen with the cells it uses.
.param tick={1 / 1.28meg} edge=100p load=5f
.param start={tick / 4} stop={start + ticks * tick}
.csparam tick={tick} start={start} stop={stop} vdd={vdd}

* The default reltol reads the window's average about 4 % high, so reltol is
* tightened and gear integration is used. The average then holds within 0.1 %
* of a run at a 20 ps step and reltol = 1e-5.
.options reltol=1e-4 method=gear

* ------------------------------------------------------------------------------
* Supplies, clock and reset
* ------------------------------------------------------------------------------

VDDD vddd 0 {vdd}
VCLK vclk 0 {vdd}
VSSD vssd 0 0

* The clock net is driven by a cell of its own on VCLK, so that its pin
* charge is kept apart from the logic's current on VDDD.
VMCLK mclk 0 PULSE(0 {vdd} {tick / 2 - edge / 2} {edge} {edge} {tick / 2 - edge} {tick})
XCLK  mclk vssd vssd vclk vclk clk sky130_fd_sc_hd__clkbuf_1

* Reset is released an eighth of a tick ahead of the window
VRST rst_n 0 PWL(0 0 {tick / 8} 0 {tick / 8 + edge} {vdd})

* ------------------------------------------------------------------------------
* Phase generator and loads
* ------------------------------------------------------------------------------

XPG clk rst_n vg1 vg2 vg3 vg4 vddd vssd phase_gen
C1  vg1 vssd {load}
C2  vg2 vssd {load}
C3  vg3 vssd {load}
C4  vg4 vssd {load}

* ------------------------------------------------------------------------------
* Average currents over the window
* ------------------------------------------------------------------------------

* The window starts a quarter tick before the first rising clock edge and
* holds whole ticks, so every tick brings one rising and one falling edge.
* Edges of the outputs are counted from the first rising clock edge.
.control
set num_threads=1
tran 5n $&stop
meas tran logic_avg avg i(VDDD) from=$&start to=$&stop
meas tran clock_avg avg i(VCLK) from=$&start to=$&stop
let half = vdd / 2
meas tran vg3_fall when v(vg3)=$&half fall=1
meas tran vg1_rise when v(vg1)=$&half rise=1
let logic = -logic_avg * 1e6
let clock = -clock_avg * 1e6
let vg3_edge = (vg3_fall - tick / 2) / tick
let vg1_edge = (vg1_rise - tick / 2) / tick
echo "logic_vddd_ua = $&logic"
echo "clock_vddd_ua = $&clock"
echo "vg3_fall_edge = $&vg3_edge"
echo "vg1_rise_edge = $&vg1_edge"
.endc
.end
