# Kit set-up first, then the cell dicts, so a size is stated once in cells/
source $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
# Ours first: the devices library has a cccs.sym of its own (the SPICE element)
set XSCHEM_LIBRARY_PATH [file dirname [file normalize [info script]]]:$XSCHEM_LIBRARY_PATH

set cacimo_root [file dirname [file dirname [file normalize [info script]]]]
foreach cacimo_file [glob -nocomplain [file join $cacimo_root cells *.tcl]] {
    source $cacimo_file
}

# Width of one finger of a letter's units, in um (B is widened by the ratio)
proc cacimo_w {cell letter} {
    set spec $::cells($cell)
    set w [dict get $spec w]
    if {$letter eq "B"} {
        set w [expr {$w * [dict get $spec ratio]}]
    }
    format %g $w
}

# Fingers of one device: units times fingers, for the kit symbol's mult
# (an array of units in series has units / series of them side by side)
proc cacimo_mult {cell} {
    set spec $::cells($cell)
    set fingers [expr {[dict get $spec fingers] * ([dict exists $spec units] ? [dict get $spec units] : 1)}]
    if {[dict exists $spec series]} {
        set fingers [expr {$fingers / [dict get $spec series]}]
    }
    return $fingers
}
set top_is_subckt 1
