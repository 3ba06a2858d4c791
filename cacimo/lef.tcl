# Run inside Magic: write the LEF abstract of one cell.
#   CACIMO_ARGS="magdir cell outdir"
lassign $env(CACIMO_ARGS) magdir cell outdir
drc off
addpath $magdir
if {[catch {
    load $cell
    file mkdir $outdir
    lef write [file join $outdir $cell.lef]
} message]} {
    puts stderr "error: $cell: [lindex [split $message \n] 0]"
    exit 1
}
quit -noprompt
