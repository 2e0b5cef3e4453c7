* ------------------------------------------------------------------------------
* mim_unit_ac.sp      Capacitance of one cap_mim_m3_1 unit of 1 x 1 um
* ------------------------------------------------------------------------------

XC top 0 sky130_fd_pr__cap_mim_m3_1 W=1 L=1
VT top 0 dc 0 ac 1

.control
ac lin 1 1e6 1e6
let c_unit_ff = mag(i(VT)) / (2 * pi * 1e6) * 1e15
echo "c_unit_ff = $&c_unit_ff"
.endc

.end
