# ------------------------------------------------------------------------------
# extract_cells.tcl      Kit logic cells extracted with wiring capacitance
# ------------------------------------------------------------------------------

# The kit's cell netlists hold no junction areas or wiring, so the cells the
# phase generator uses are extracted from the kit's layout for a second run.
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

foreach cell $::env(CELLS) {
    load $library/$cell.mag
    extract do local
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $cell.spice
}
quit -noprompt
