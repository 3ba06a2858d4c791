# Run inside Magic: build one cell from its dict file.
#   magic -dnull -noconsole -rcfile $MAGICRC cacimo/build.tcl  (with CACIMO_ARGS="dictfile cell outdir")
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require cacimo
drc off
if {[catch {cacimo::generate {*}$env(CACIMO_ARGS)} message]} {
    puts stderr "error: [lindex [split $message \n] 0]"
    exit 1
}
quit -noprompt
