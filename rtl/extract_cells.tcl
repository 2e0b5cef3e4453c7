# ------------------------------------------------------------------------------
# extract_cells.tcl      Kit logic cells extracted with wiring capacitance
# ------------------------------------------------------------------------------

# The kit's cell netlists hold no junction areas or wiring, so the cells the
# phase generator uses are extracted from the kit's layout for a second run.
# Every capacitance is kept unless CTHRESH sets a floor in fF; with
# CTHRESH=infinite the cells keep their junction areas and lose the wiring.
set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
set cthresh [expr {[info exists ::env(CTHRESH)] ? $::env(CTHRESH) : 0}]

foreach cell $::env(CELLS) {
    load $library/$cell.mag
    extract do local
    extract all
    ext2spice lvs
    ext2spice cthresh $cthresh
    ext2spice -o $cell.spice
}
quit -noprompt
