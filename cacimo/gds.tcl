# Run inside Magic: write the GDS of one cell and everything under it.
#   CACIMO_ARGS="magdir cell outdir"
# Magic exits 0 after an error at the top of a script, so everything is caught.
drc off
set cell ""
if {[catch {
    lassign $::env(CACIMO_ARGS) magdir cell outdir
    if {![file readable [file join $magdir $cell.mag]]} {
        error "no readable [file join $magdir $cell.mag]"
    }
    addpath $magdir
    load $cell
    file mkdir $outdir
    gds write [file join $outdir $cell.gds]
} message]} {
    puts stderr "error: $cell: [lindex [split $message \n] 0]"
    exit 1
}
quit -noprompt
