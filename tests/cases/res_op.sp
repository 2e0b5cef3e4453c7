* ------------------------------------------------------------------------------
* res_op.sp      Resistance of res_xhigh_4x10 from P to N at an operating point
* ------------------------------------------------------------------------------

* 0.1 V across the cell, N and the body at 0 V
XR p 0 0 res_xhigh_4x10
VP p 0 dc 0.1

.control
op
let r_kohm = 0.1 / -i(VP) / 1e3
echo "r_kohm = $&r_kohm"
.endc

.end
