# The block's schematic netlist with the top cell's instances in reverse
# order, for the mc bench of tests/cases/reversed.toml. The mismatch of each
# sample falls on the devices in the order ngspice expands them, so this is
# the same circuit under another draw of 40 samples (doc/cccs_layout.md).
#   make netlists && tclsh tests/cases/reversed.tcl
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set source [file join $root build spice cccs.spice]
if {![file readable $source]} {
    error "$source is missing; run make netlists"
}
set handle [open $source]
set lines [split [read $handle] \n]
close $handle

set start [lsearch -regexp $lines {^\.subckt cccs }]
if {$start < 0} {
    error "$source holds no .subckt cccs"
}
set end [lsearch -start $start -regexp $lines {^\.ends}]
set body [lrange $lines [expr {$start + 1}] [expr {$end - 1}]]
set instances [lsearch -all -inline -regexp $body {^[xX]}]
set others [lsearch -all -inline -not -regexp $body {^[xX]}]
if {[llength $instances] < 2} {
    error "$source: the top cell holds fewer than two instances"
}
set result [concat [lrange $lines 0 $start] $others [lreverse $instances] [lrange $lines $end end]]

file mkdir [file join $root build reversed]
set handle [open [file join $root build reversed cccs.spice] w]
puts -nonewline $handle [join $result \n]
close $handle
puts "reversed [llength $instances] instances"
