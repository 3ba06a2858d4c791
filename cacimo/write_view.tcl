# Run inside Magic: write one view of a cell, its LEF abstract or the GDS of
# it and everything under it.
#   CACIMO_ARGS="magdir cell outdir lef|gds"
# Magic exits 0 after an error at the top of a script, so everything is caught.
drc off
set cell ""
if {[catch {
    lassign $::env(CACIMO_ARGS) magdir cell outdir kind
    if {$kind ni {lef gds}} {
        error "the view is '$kind', not lef or gds"
    }
    if {![file readable [file join $magdir $cell.mag]]} {
        error "no readable [file join $magdir $cell.mag]"
    }
    addpath $magdir
    load $cell
    file mkdir $outdir
    $kind write [file join $outdir $cell.$kind]
} message]} {
    puts stderr "error: $cell: [lindex [split $message \n] 0]"
    exit 1
}
quit -noprompt
