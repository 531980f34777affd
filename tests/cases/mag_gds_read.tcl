# Magic reading the core's GDS (tests/test_mag.py): what Magic would hold for the cell, saved as a
# .mag to set beside the one targe.io.mag wrote. Run as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc mag_gds_read.tcl
# with TARGE_GDS (the core's GDS), TARGE_CELL (its cell) and TARGE_MAG (the .mag to save).
# Any error ends with a non-zero status (Magic itself would go on and exit 0).
if {[catch {
    set gds $::env(TARGE_GDS)
    set cell $::env(TARGE_CELL)
    set out $::env(TARGE_MAG)
    if {![file exists $gds]} {
        error "$gds does not exist"
    }
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "$gds holds no cell $cell"
    }
    load $cell
    file delete -force $out
    save [file rootname $out]
    if {![file exists $out]} {
        error "save made no $out"
    }
} msg]} {
    puts stderr "mag_gds_read: $msg"
    exit 1
}
quit -noprompt
