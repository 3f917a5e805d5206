# ----------------------------------------------------------------------------
# run.tcl     Magic driver that builds one cell to GDS
# ----------------------------------------------------------------------------

set here [file dirname [file normalize [info script]]]
set cell $env(COBRIL_CELL)
set outdir $env(COBRIL_OUT)
set kit [expr {[info exists env(PDK)] ? $env(PDK) : "ihp-sg13g2"}]
set params [expr {[info exists env(COBRIL_PARAMS)] ? $env(COBRIL_PARAMS) : ""}]

# Magic keeps running after a script error, so every failure leaves through
# an explicit exit code.
if {[catch {
    source [file join $here lib.tcl]
    source [file join $here guard_ring.tcl]
    source [file join $here $cell.tcl]
    ${cell}::generate $kit $outdir {*}$params
} message]} {
    puts stderr "error: $cell: $message\n$::errorInfo"
    exit 1
}
exit 0
