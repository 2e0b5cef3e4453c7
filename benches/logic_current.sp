* ------------------------------------------------------------------------------
* logic_current.sp      VDDD current of the synthesised phase generator
* ------------------------------------------------------------------------------

* The runner sets ticks, skip and fast, and adds phase_gen with the cells it uses.
.param tick={1 / 1.28meg} edge=100p load=5f
.param slow={skip * fast} start={slow + tick / 4} stop={start + ticks * tick}
.csparam tick={tick} slow={slow} start={start} stop={stop} vdd={vdd}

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
* charge is kept apart from the logic's current on VDDD. skip fast ticks
* end at slow, where the 1.28 MHz ticks begin.
VFAST mclk mfast PULSE(0 {vdd} {fast / 2 - edge / 2} {edge} {edge} {fast / 2 - edge} {fast} {skip})
VSLOW mfast 0 PULSE(0 {vdd} {slow + tick / 2 - edge / 2} {edge} {edge} {tick / 2 - edge} {tick})
XCLK  mclk vssd vssd vclk vclk clk sky130_fd_sc_hd__clkbuf_1

* Reset is released a quarter of a fast tick ahead of the first clock edge
VRST rst_n 0 PWL(0 0 {fast / 4} 0 {fast / 4 + edge} {vdd})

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

* The window starts a quarter tick before the first 1.28 MHz rising edge and
* holds whole ticks, so every tick brings one rising and one falling edge.
* Edges of the outputs are counted in ticks from that first edge.
.control
set num_threads=1
tran 5n $&stop
meas tran logic_avg avg i(VDDD) from=$&start to=$&stop
meas tran clock_avg avg i(VCLK) from=$&start to=$&stop
let half = vdd / 2
meas tran vg3_rise when v(vg3)=$&half rise=1 from=$&start
meas tran vg1_fall when v(vg1)=$&half fall=1 from=$&start
meas tran vg2_rise when v(vg2)=$&half rise=1 from=$&start
meas tran vg3_fall when v(vg3)=$&half fall=1 from=$&start
let logic = -logic_avg * 1e6
let clock = -clock_avg * 1e6
let first = slow + tick / 2
let vg3_rise_edge = (vg3_rise - first) / tick
let vg1_fall_edge = (vg1_fall - first) / tick
let vg2_rise_edge = (vg2_rise - first) / tick
let vg3_fall_edge = (vg3_fall - first) / tick
echo "logic_vddd_ua = $&logic"
echo "clock_vddd_ua = $&clock"
echo "vg3_rise_edge = $&vg3_rise_edge"
echo "vg1_fall_edge = $&vg1_fall_edge"
echo "vg2_rise_edge = $&vg2_rise_edge"
echo "vg3_fall_edge = $&vg3_fall_edge"
.endc
.end
