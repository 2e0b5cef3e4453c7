* ------------------------------------------------------------------------------
* phase_gen_cosim.sp      Phase generator library at the bridge outputs
* ------------------------------------------------------------------------------

* The library is looked for in the run folder.
.param vddd = 1.8

VDDD vddd 0 {vddd}
VMID mid  0 {vddd / 2}

* Same clock and reset as benches/phases.sp
VCLK clk   0 PULSE(0 {vddd} 390.625n 0.5n 0.5n 390.125n 781.25n)
VRST rst_n 0 PWL(0 0 3.125u 0 3.126u {vddd})

ALOGIN [clk rst_n] [dclk drst] logic_in
.model logic_in adc_bridge(in_low = {0.3 * vddd} in_high = {0.7 * vddd})

APHASE [dclk drst] [dvg1 dvg2 dvg3 dvg4] null phase_gen
.model phase_gen d_cosim(simulation = "./phase_gen.so")

ALOGOUT [dvg1 dvg2 dvg3 dvg4] [vg1 vg2 vg3 vg4] logic_out
.model logic_out dac_bridge(out_low = 0 out_high = {vddd} t_rise = 0.2n t_fall = 0.2n)

.control
set num_threads=1
tran 5n 106.25u

* Levels while reset is held
meas tran vg1_reset find v(vg1) at=3u
meas tran vg2_reset find v(vg2) at=3u
meas tran vg3_reset find v(vg3) at=3u
meas tran vg4_reset find v(vg4) at=3u

* Every edge after the release, in order
meas tran vg1_rise_1 when v(vg1)=v(mid) rise=1 from=3.2u
meas tran vg1_fall_1 when v(vg1)=v(mid) fall=1 from=3.2u
meas tran vg1_rise_2 when v(vg1)=v(mid) rise=2 from=3.2u
meas tran vg2_rise_1 when v(vg2)=v(mid) rise=1 from=3.2u
meas tran vg2_fall_1 when v(vg2)=v(mid) fall=1 from=3.2u
meas tran vg3_fall_1 when v(vg3)=v(mid) fall=1 from=3.2u
meas tran vg3_rise_1 when v(vg3)=v(mid) rise=1 from=3.2u
meas tran vg3_fall_2 when v(vg3)=v(mid) fall=2 from=3.2u
meas tran vg3_rise_2 when v(vg3)=v(mid) rise=2 from=3.2u
meas tran vg3_fall_3 when v(vg3)=v(mid) fall=3 from=3.2u
meas tran vg4_rise_1 when v(vg4)=v(mid) rise=1 from=3.2u
meas tran vg4_fall_1 when v(vg4)=v(mid) fall=1 from=3.2u
meas tran vg4_rise_2 when v(vg4)=v(mid) rise=2 from=3.2u
meas tran vg4_fall_2 when v(vg4)=v(mid) fall=2 from=3.2u
meas tran vg4_rise_3 when v(vg4)=v(mid) rise=3 from=3.2u

* Edge counts after the release, so that no extra edge goes unseen
let last = length(time) - 1
let after = time[1, last] gt 3.2u
let high = v(vg1) gt v(mid)
let vg1_edges = mean(abs(high[1, last] - high[0, last - 1]) * after) * last
let high = v(vg2) gt v(mid)
let vg2_edges = mean(abs(high[1, last] - high[0, last - 1]) * after) * last
let high = v(vg3) gt v(mid)
let vg3_edges = mean(abs(high[1, last] - high[0, last - 1]) * after) * last
let high = v(vg4) gt v(mid)
let vg4_edges = mean(abs(high[1, last] - high[0, last - 1]) * after) * last
echo "vg1_edges = $&vg1_edges"
echo "vg2_edges = $&vg2_edges"
echo "vg3_edges = $&vg3_edges"
echo "vg4_edges = $&vg4_edges"
.endc
.end
