* ------------------------------------------------------------------------------
* mismatch.sp      On-resistance and outer capacitance of the switch pair
* ------------------------------------------------------------------------------

* One sample of the kit's device mismatch is drawn when the deck is read, so
* every reading below is taken on one instance of the pair, and the gates and
* wells are moved by alter between analyses rather than by further copies.
.option seed=1
.param vneg=-0.3 level=1.5 freq=10k
.param von={min(vdd, vneg + 5.5)}
.csparam freq={freq}

* ------------------------------------------------------------------------------
* Supplies, gates and wells
* ------------------------------------------------------------------------------

VDDA  vdda 0 {vdd}
VSS   vss  0 0
VCM   cm   0 {level}

* GATE at 1 closes both switches, at 0 opens them
VGATE gate 0 1
BGN   gn   0 V = {von} * v(gate) + {vneg} * (1 - v(gate))
BGP   gp   0 V = {vdd} * (1 - v(gate))

* WELLS at 0 puts PW at VSS and NW at VDDA, at 1 both on the common mode
VWELLS wells 0 0
BPW   pw   0 V = v(wells) * v(cm)
BNW   nw   0 V = v(wells) * v(cm) + {vdd} * (1 - v(wells))

* ------------------------------------------------------------------------------
* Pair, IN and RC on the common mode through ammeters, M 1 mV below
* ------------------------------------------------------------------------------

VIN   cm   in  0 ac 0
VRC   cm   rc  0 ac 0
VM    cm   m   1m
XDUT  in m rc gn gp gn gp pw nw vss sw_pair

* ------------------------------------------------------------------------------
* ron of Q1 and Q2 at 0.1, 1.5 and 2.9 V, then C at IN and at RC with both open
* ------------------------------------------------------------------------------

.control
set num_threads=1
alter VWELLS dc = 0
alter VGATE dc = 1
dc VCM 0.1 2.9 1.4
let q1 = 1m / abs(i(VIN)) / 1k
let q2 = 1m / abs(i(VRC)) / 1k
let k = 0
while k < length(q1)
  let one = q1[k]
  let two = q2[k]
  echo "ron_q1_fixed_kohm = $&one"
  echo "ron_q2_fixed_kohm = $&two"
  let k = k + 1
end

alter VGATE dc = 0
alter VIN acmag = 1
ac lin 1 $&freq $&freq
let c1 = -imag(i(VIN)) / (2 * pi * freq) * 1e15
echo "c_in_fixed_ff = $&c1"
alter VIN acmag = 0
alter VRC acmag = 1
ac lin 1 $&freq $&freq
let c2 = -imag(i(VRC)) / (2 * pi * freq) * 1e15
echo "c_rc_fixed_ff = $&c2"
alter VRC acmag = 0

alter VWELLS dc = 1
alter VGATE dc = 1
dc VCM 0.1 2.9 1.4
let q1 = 1m / abs(i(VIN)) / 1k
let q2 = 1m / abs(i(VRC)) / 1k
let k = 0
while k < length(q1)
  let one = q1[k]
  let two = q2[k]
  echo "ron_q1_signal_kohm = $&one"
  echo "ron_q2_signal_kohm = $&two"
  let k = k + 1
end

alter VGATE dc = 0
alter VIN acmag = 1
ac lin 1 $&freq $&freq
let c1 = -imag(i(VIN)) / (2 * pi * freq) * 1e15
echo "c_in_signal_ff = $&c1"
alter VIN acmag = 0
alter VRC acmag = 1
ac lin 1 $&freq $&freq
let c2 = -imag(i(VRC)) / (2 * pi * freq) * 1e15
echo "c_rc_signal_ff = $&c2"
alter VRC acmag = 0
.endc
.end
