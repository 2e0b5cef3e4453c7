* ------------------------------------------------------------------------------
* follower_dc.sp      Follower dc error against its input, well load
* ------------------------------------------------------------------------------

VDDA vdda 0 {vdd}
VSS  vss  0 0
VIN  in   0 1.5

* ------------------------------------------------------------------------------
* Follower with the wells of three switches on OUT, their diffusions on IN
* ------------------------------------------------------------------------------

XF  in out vdda vss follower
XL1 in in vss vdda out out vss sw_tg
XL2 in in vss vdda out out vss sw_tg
XL3 in in vss vdda out out vss sw_tg

* ------------------------------------------------------------------------------
* Sweep and print every step, then the greatest and least error of the sweep
* ------------------------------------------------------------------------------

* A default tolerance let the sweep of the extracted cell settle on unstable
* operating points at single steps (814 mV at sf_cold), which a transient from
* the same input leaves for the normal state.
.option abstol=1e-15 reltol=1e-4

.control
set num_threads=1
dc VIN 0 3.0 0.1
let error = (v(out) - v(in)) * 1000
let k = 0
while k < length(error)
  let step = v(in)[k]
  let value = error[k]
  echo "in_v = $&step"
  echo "error_mv = $&value"
  let k = k + 1
end
let high = maximum(error)
let low = minimum(error)
echo "error_high_mv = $&high"
echo "error_low_mv = $&low"
.endc
.end
