# Run inside Magic: build one cell from its dict file.
#   magic -dnull -noconsole -rcfile $MAGICRC cacimo/build.tcl  (with CACIMO_ARGS="dictfile cell outdir")
# Magic exits 0 after an error at the top of a script, so everything is caught.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
drc off
if {[catch {
    package require cacimo
    cacimo::generate {*}$::env(CACIMO_ARGS)
} message]} {
    puts stderr "error: [lindex [split $message \n] 0]"
    exit 1
}
quit -noprompt
