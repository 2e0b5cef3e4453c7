* ------------------------------------------------------------------------------
* case1_boot_low.sp   Small transmission gate, bodies at signal and fixed
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* ss, -40 C, VDDA = 3.0 V, schematic devices only
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40

VDDA vdda 0 3.0
VCM  cm   0 0

VTB  cm bb 1m
XNB  cm vdda bb cm   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XPB  cm 0    bb cm   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5

VTF  cm bf 1m
XNF  cm vdda bf 0    sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XPF  cm 0    bf vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5

.control
set num_threads=1
dc VCM 0 3.0 0.1
let boot = 1m / abs(i(VTB)) / 1k
let fixed = 1m / abs(i(VTF)) / 1k
let k = 0
while k < length(boot)
  let b = boot[k]
  let f = fixed[k]
  echo "ron_boot_kohm = $&b"
  echo "ron_fixed_kohm = $&f"
  let k = k + 1
end
.endc
.end
