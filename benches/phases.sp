* ------------------------------------------------------------------------------
* phases.sp       Phase generator RTL driving the switch gates
* ------------------------------------------------------------------------------

* Runs alone at VDDD = 1.8 V; a corner's own vddd comes later and wins.
.param vddd = 1.8

* ------------------------------------------------------------------------------
* Supplies and gate rails
* ------------------------------------------------------------------------------

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VSS  vss  0 0
VREF ref  0 1.5
VMID mid  0 {vddd / 2}
VLOWA low_a 0 {vdd / 10}
VLOWD low_d 0 {vddd / 10}

* Level shifters and gate drivers draw from vdrv, so that VDRV reads them alone
VDRV vdda vdrv 0

* Off and on rails of the nfet gates (nlo, nhi) and of the pfet gates (plo, phi)
VNLO nlo vss  0
VNHI nhi vdrv 0
VPLO plo vss  0
VPHI phi vdrv 0

* ------------------------------------------------------------------------------
* Clock and reset
* ------------------------------------------------------------------------------

* 781.25 ns tick, rising edges at (n + 0.5) ticks, reset released at 4 ticks
VCLK clk   0 PULSE(0 {vddd} 390.625n 0.5n 0.5n 390.125n 781.25n)
VRST rst_n 0 PWL(0 0 3.125u 0 3.126u {vddd})

* ------------------------------------------------------------------------------
* Phase generator
* ------------------------------------------------------------------------------

ALOGIN [clk rst_n] [dclk drst] logic_in
.model logic_in adc_bridge(in_low = {0.3 * vddd} in_high = {0.7 * vddd})

APHASE [dclk drst] [dvg1 dvg2 dvg3 dvg4] null phase_gen
.model phase_gen d_cosim(simulation = "$ROOT/build/cosim/phase_gen.so")

ALOGOUT [dvg1 dvg2 dvg3 dvg4] [vg1 vg2 vg3 vg4] logic_out
.model logic_out dac_bridge(out_low = 0 out_high = {vddd} t_rise = 0.2n t_fall = 0.2n)

* ------------------------------------------------------------------------------
* Level shifters and gate drivers
* ------------------------------------------------------------------------------

XLS1 vg1 vg1a vg1b vddd vdrv vss level_shifter
XLS2 vg2 vg2a vg2b vddd vdrv vss level_shifter
XLS3 vg3 vg3a vg3b vddd vdrv vss level_shifter

XGD1 vg1a g1n g1p vdrv vss gate_driver
XGD2 vg2a g2n g2p vdrv vss gate_driver
XGD3 vg3a g3n g3p vdrv vss gate_driver

XCCD vg4 ccbot vddd vss cc_driver

* ------------------------------------------------------------------------------
* Switches, C_a and Cc
* ------------------------------------------------------------------------------

RIN  ref in 1meg
RRC  ref rc 1meg
CA   m   vss 1p

XPAIR in m rc g1n g1p g2n g2p vss vdda vss sw_pair
XQ3   m ref g3n g3p vss vdda vss sw_q3

* Cc is capacitor A alone, so B is shorted to the bottom plate.
XCC   m ccbot ccbot mim_1x1_a1_b2

* ------------------------------------------------------------------------------
* Two swaps after reset, and the figures
* ------------------------------------------------------------------------------

.control
set num_threads=1
tran 5n 106.25u

* Gate waveforms for the dead-time and cover script
set wr_vecnames
set wr_singlescale
wrdata gates.txt v(g1n) v(g1p) v(g2n) v(g2p) v(g3n) v(g3p) v(nlo) v(nhi) v(plo) v(phi)

* One chop period, ticks 8 to 136, holding both swaps
meas tran vdda_avg avg i(VDRV) from=6.25u to=106.25u
let vdda_avg_ua = vdda_avg * 1e6
echo "vdda_avg_ua = $&vdda_avg_ua"

* Logic levels at the bridge outputs: the Vg3 pulse and the Q1 to Q2 swap
meas tran vg3_rise when v(vg3)=v(mid) rise=1 from=10u
meas tran vg3_fall when v(vg3)=v(mid) fall=1 from=10u
meas tran vg1_fall when v(vg1)=v(mid) fall=1 from=10u
meas tran vg2_rise when v(vg2)=v(mid) rise=1 from=10u
let vg3_pulse_ns = (vg3_fall - vg3_rise) * 1e9
let vg12_dead_ns = (vg2_rise - vg1_fall) * 1e9
echo "vg3_pulse_ns = $&vg3_pulse_ns"
echo "vg12_dead_ns = $&vg12_dead_ns"

* Lag of Vg4 at Cc behind Q3's nfet gate as Q3 turns off, from the gate's
* end of fall to the start of Vg4's rise, at 10 % of each swing
meas tran g3n_off when v(g3n)=v(low_a) fall=1 from=10u
meas tran ccbot_start when v(ccbot)=v(low_d) rise=1 from=10u
let vg4_lag_ns = (ccbot_start - g3n_off) * 1e9
echo "vg4_lag_ns = $&vg4_lag_ns"
.endc
.end
