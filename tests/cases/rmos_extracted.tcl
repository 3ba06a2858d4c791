# The block's netlist with cccs_rmos as Magic extracts it, for the tune bench
# of tests/cases/rmos_extracted.toml. Each variant has a folder of its own
# under build/rmos_extracted: extracted as Magic writes it, diode with the
# kit's p-well to deep n-well diode added, and diode_probe with that diode
# behind a 0 V source.
#   make netlists && signoff extract signoff/cccs.toml cccs_rmos && tclsh tests/cases/rmos_extracted.tcl
# Magic extracts no device between the two wells, so the diode takes the
# area and perimeter of the p-well from mag/cccs_rmos.mag.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require cacimo

proc slurp {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

set block [slurp [file join $root build spice cccs.spice]]
set extracted [slurp [file join $root build extracted cccs_rmos.spice]]
if {![regexp {(?w)^\.subckt cccs_rmos a b g body vdd$.*?^\.ends cccs_rmos$} $extracted cell]} {
    error "build/extracted/cccs_rmos.spice holds no .subckt cccs_rmos a b g body vdd"
}
set schematic {(?w)^\.subckt cccs_rmos .*?^\.ends$}
if {[regexp -all $schematic $block] != 1} {
    error "build/spice/cccs.spice holds not exactly one .subckt cccs_rmos"
}
regsub $schematic $block [string map {& \\& \\ \\\\} $cell] netlist
spit [file join $root build rmos_extracted extracted cccs.spice] $netlist

# The p-well is the hole of the n-well ring, the p-tap ring grown by its
# spacing to the n-well
set layers [dict get [cacimo::inv::read_mag [slurp [file join $root mag cccs_rmos.mag]]] layers]
lassign [cacimo::inv::bbox [cacimo::inv::layer_rects $layers {psubdiff psubdiffcont}]] x0 y0 x1 y1
set space [expr {[cacimo::rule ptap.nwell.space] / 5}]
set width [expr {($x1 - $x0 + 2 * $space) * 0.005}]
set height [expr {($y1 - $y0 + 2 * $space) * 0.005}]
set size [format "area=%.4f perim=%.4f" [expr {$width * $height}] [expr {2 * ($width + $height)}]]
foreach {variant lines} [list \
    diode [list "xwell body vdd sky130_fd_pr__model__parasitic__diode_pw2dn $size"] \
    diode_probe [list "vprobe body well 0" "xwell well vdd sky130_fd_pr__model__parasitic__diode_pw2dn $size"]] {
    set text [join [concat $lines {.ends cccs_rmos}] \n]
    regsub {(?n)^\.ends cccs_rmos$} $netlist [string map {& \\& \\ \\\\} $text] changed
    spit [file join $root build rmos_extracted $variant cccs.spice] $changed
}
puts $size
