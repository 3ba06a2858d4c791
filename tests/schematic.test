# Committed schematics and symbols against their generators
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require cacimo

proc committed {path} {
    set handle [open $path]
    set text [string trimright [read $handle] \n]
    close $handle
    return $text
}

# Every dict of every file in cells/; the block's cells also have symbols
foreach path [lsort [glob [file join $root cells *.tcl]]] {
    set file [file rootname [file tail $path]]
    set cells [cacimo::read_cells $path]
    foreach cell [lsort [dict keys $cells]] {
        # A block's schematic is drawn by its own generator, tested below
        if {[dict get $cells $cell primitive] eq "block"} continue
        test schematic-$cell "xschem/$cell.sch is what primitive_sch.tcl writes" -body {
            set written [exec tclsh [file join $root xschem primitive_sch.tcl] $cell]
            expr {$written eq [committed [file join $root xschem $cell.sch]]}
        } -result 1
        if {$cell ne $file} {
            test symbol-$cell "xschem/$cell.sym is what primitive_sch.tcl writes" -body {
                set written [exec tclsh [file join $root xschem primitive_sch.tcl] $cell sym]
                expr {$written eq [committed [file join $root xschem $cell.sym]]}
            } -result 1
        }
    }
}

test schematic-cccs "xschem/cccs.sch is what cccs_sch.tcl writes" -body {
    set written [exec tclsh [file join $root xschem cccs_sch.tcl]]
    expr {$written eq [committed [file join $root xschem cccs.sch]]}
} -result 1

test schematic-cccs-cells "every cell that cccs.sch places has a dict in cells/cccs.tcl" -body {
    set cells [cacimo::read_cells [file join $root cells cccs.tcl]]
    set missing {}
    foreach line [split [committed [file join $root xschem cccs.sch]] \n] {
        if {[regexp {^C \{(cccs_[a-z0-9_]+)\.sym\}} $line -> cell] && ![dict exists $cells $cell]} {
            lappend missing $cell
        }
    }
    set missing
} -result {}

test schematic-unknown "a cell with no dict fails" -body {
    catch {exec tclsh [file join $root xschem primitive_sch.tcl] nokit_cell 2>@1}
} -result 1

cleanupTests
