# Committed primitive schematics against their generator
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

foreach path [lsort [glob [file join $root cells *.tcl]]] {
    set cell [file rootname [file tail $path]]
    test schematic-$cell "xschem/$cell.sch is what primitive_sch.tcl writes" -body {
        set written [exec tclsh [file join $root xschem primitive_sch.tcl] $cell]
        set handle [open [file join $root xschem $cell.sch]]
        set committed [string trimright [read $handle] \n]
        close $handle
        expr {$written eq $committed}
    } -result 1
}

test schematic-unknown "a cell with no dict file fails" -body {
    catch {exec tclsh [file join $root xschem primitive_sch.tcl] nokit_cell 2>@1}
} -result 1

cleanupTests
