# ------------------------------------------------------------------------------
# synth.tcl      Phase generator mapped to sky130_fd_sc_hd
# ------------------------------------------------------------------------------

yosys -import

set liberty $::env(LIBERTY)
set out     $::env(OUT)

# Power-gating, isolation and probe cells need supplies or wells that the
# block does not have, so the mapper is kept off them.
set avoid {-dont_use *lpflow* -dont_use *probe*}

# Elaboration, with the cells as black boxes for the checks
read_liberty -lib $liberty
read_slang rtl/phase_gen.v --top phase_gen
hierarchy -check -top phase_gen

# Generic synthesis
synth -top phase_gen -flatten

# Mapping
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge

# Checks and views
check -assert -mapped
tee -o $out/stat.txt stat -liberty $liberty
write_verilog -noattr $out/phase_gen.v
write_json $out/phase_gen.json
