# Variant netlists of the extracted cccs for tests/cases/rmos_pw2dn.toml:
#   signoff extract signoff/cccs.toml cccs && tclsh tests/cases/rmos_pw2dn.tcl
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

set block [slurp [file join $root build extracted cccs.spice]]
if {![regexp {(?n)^\.ends cccs$} $block]} {
    error "build/extracted/cccs.spice holds no .subckt cccs"
}
if {[regexp -all {(?n)^X\S* \S+ vctrl \S+ body sky130_fd_pr__nfet_01v8_lvt } $block] != 2} {
    error "build/extracted/cccs.spice does not hold the two units of Rmos on the net body"
}

# The p-well is the hole of the n-well ring, over the deep n-well
set layers [dict get [cacimo::inv::read_mag [slurp [file join $root mag cccs_rmos.mag]]] layers]
set ring [cacimo::inv::layer_rects $layers nwell]
lassign [cacimo::inv::bbox $ring] left bottom right top
set x0 $right; set y0 $top; set x1 $left; set y1 $bottom
foreach rect $ring {
    lassign $rect rx0 ry0 rx1 ry1
    if {$rx0 == $left} { set x0 [expr {min($x0, $rx1)}] }
    if {$rx1 == $right} { set x1 [expr {max($x1, $rx0)}] }
    if {$ry0 == $bottom} { set y0 [expr {min($y0, $ry1)}] }
    if {$ry1 == $top} { set y1 [expr {max($y1, $ry0)}] }
}
foreach rect $ring {
    lassign $rect rx0 ry0 rx1 ry1
    if {$rx0 < $x1 && $rx1 > $x0 && $ry0 < $y1 && $ry1 > $y0} {
        error "the n-well of cccs_rmos is not a ring"
    }
}
lassign [cacimo::inv::bbox [cacimo::inv::layer_rects $layers dnwell]] dx0 dy0 dx1 dy1
if {$dx0 > $x0 || $dy0 > $y0 || $dx1 < $x1 || $dy1 < $y1} {
    error "the deep n-well of cccs_rmos does not cover the p-well"
}
set width [expr {($x1 - $x0) * 0.005}]
set height [expr {($y1 - $y0) * 0.005}]
set area [format %.4f [expr {$width * $height}]]
set perimeter [format %.4f [expr {2 * ($width + $height)}]]

# The sign-off loads the kit's combined models, where pw2dn is a subcircuit
# whose diode has rs = 900e-12 with its area in um2. That is a series
# resistance of 2e-12 Ohm, which leaves the p-well's node equation to
# rounding (MOSFET resistor cell, The extracted cell in the block). The
# sign-off also turns a D line on the kit's name into a call of that
# subcircuit, so the diode variant copies its model under a name of our own,
# with rs = 900 as in the kit's ngspice set (1.8 Ohm here).
set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] \
    sky130A libs.tech combined continuous models_diodes.spice]
if {![regexp {(?w)^\.subckt +sky130_fd_pr__model__parasitic__diode_pw2dn a c .*?^\.ends sky130_fd_pr__model__parasitic__diode_pw2dn$} [slurp $kit] cell]
        || ![regexp {(?w)^\.model diodeint d *$.*?(?=^\.ends)} $cell model]} {
    error "$kit holds no pw2dn subcircuit with a model diodeint"
}
if {[regsub -all {(?n)^\+ rs = \{900\*1e-12\}$} $model {+ rs = 900} model] != 1} {
    error "the pw2dn model of $kit has not rs = {900*1e-12}"
}
regsub {^\.model diodeint} [string trimright $model] {.model pw2dn_rs} model
regsub -all {(?n)^\+ (cj|cjsw) = .*$} $model {+ \1 = 0} uncharged
set diode "dwell body vdd pw2dn_rs area=$area pj=$perimeter"

# As Magic writes it, with the junction, with its current alone, and with
# the kit's subcircuit as is
set variants [dict create \
    extracted {{} {}} \
    diode [list $model $diode] \
    leakage [list $uncharged $diode] \
    kit [list {} "xwell body vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=$area perim=$perimeter"]]
dict for {variant lines} $variants {
    lassign $lines header device
    set text $block
    if {$device ne ""} {
        regsub {(?n)^\.ends cccs$} $text [string map {& \\& \\ \\\\} "$device\n.ends cccs"] text
    }
    if {$header ne ""} {
        set text "$header\n$text"
    }
    spit [file join $root build rmos_pw2dn $variant cccs.spice] $text
}
puts "p-well [format %.2f $width] by [format %.2f $height] um, area=$area pj=$perimeter"
