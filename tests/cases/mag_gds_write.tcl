# Magic's half of the .mag round trip (tests/test_mag.py): load the .mag that targe.io.mag wrote
# and write its GDS. Run as
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc mag_gds_write.tcl
# with TARGE_MAG (the .mag) and TARGE_GDS (the GDS to write) in the environment.
#
# Magic goes on after an error in a script and then exits with status 0, and its `load` makes an
# empty cell when a file is missing or unreadable; every such case ends here with a non-zero status.
if {[catch {
    set mag $::env(TARGE_MAG)
    set out $::env(TARGE_GDS)
    if {![file exists $mag]} {
        error "$mag does not exist"
    }
    load [file rootname $mag]
    if {[catch {property FIXED_BBOX} bbox] || $bbox == ""} {
        error "[cellname list self] has no FIXED_BBOX: $mag was not read"
    }
    file delete -force $out
    gds write $out
    if {![file exists $out]} {
        error "gds write made no $out"
    }
} msg]} {
    puts stderr "mag_gds_write: $msg"
    exit 1
}
quit -noprompt
