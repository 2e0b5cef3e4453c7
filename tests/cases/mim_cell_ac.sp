* ------------------------------------------------------------------------------
* mim_cell_ac.sp      Capacitance of A and of B of mim_1x1_a1_b2
* ------------------------------------------------------------------------------

* Each port in turn against the other two at 0 V
XA a 0 0 mim_1x1_a1_b2
XB 0 b 0 mim_1x1_a1_b2
VA a 0 dc 0 ac 1
VB b 0 dc 0 ac 1

.control
ac lin 1 1e6 1e6
let c_a_ff = mag(i(VA)) / (2 * pi * 1e6) * 1e15
let c_b_ff = mag(i(VB)) / (2 * pi * 1e6) * 1e15
echo "c_a_ff = $&c_a_ff"
echo "c_b_ff = $&c_b_ff"
.endc

.end
