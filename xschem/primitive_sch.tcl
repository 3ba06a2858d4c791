# Write the xschem schematic of a primitive cell; its sizes stay in cells/.
#   tclsh xschem/primitive_sch.tcl CELL > xschem/CELL.sch
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require cacimo

proc device_instance {name x cell letter model} {
    return "C {sky130_fd_pr/$model.sym} $x 0 0 0 {name=$name
W=\"tcleval(\[cacimo_w $cell $letter\])\"
L=\"tcleval(\[dict get \$::cells($cell) l\])\"
nf=1
mult=\"tcleval(\[cacimo_mult $cell\])\"
model=$model
spiceprefix=X
}"
}

# A pin or a net label at one terminal of the kit symbol
proc terminal {x y net pin} {
    set symbol [expr {$pin ? "devices/iopin.sym" : "devices/lab_pin.sym"}]
    set prefix [expr {$pin ? "p" : "l"}]
    return "C {$symbol} $x $y 0 0 {name=${prefix}_${net}_$x lab=$net}"
}

proc schematic {cell} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set spec [dict get [cacimo::read_cells [file join $root cells $cell.tcl]] $cell]
    set model [dict get $spec device]
    set ring [dict get $spec ring]

    # The p symbol has its drain at the bottom, the n symbol at the top
    set drain [expr {[dict get [cacimo::device $model] polarity] eq "p" ? 30 : -30}]

    set lines {{v {xschem version=3.4.5 file_version=1.2}} {G {}} {K {}} {V {}} {S {}} {E {}}}
    switch [dict get $spec primitive] {
        fet {
            lappend lines [device_instance M 0 $cell A $model] \
                [terminal 20 $drain d 1] [terminal -20 0 g 1] \
                [terminal 20 [expr {-$drain}] s 1] [terminal 20 0 $ring 1]
        }
        mirror {
            lappend lines [device_instance MA 0 $cell A $model] [device_instance MB 200 $cell B $model] \
                [terminal 20 $drain da 1] [terminal 220 $drain db 1] \
                [terminal -20 0 g 1] [terminal 180 0 g 0] \
                [terminal 20 [expr {-$drain}] s 1] [terminal 220 [expr {-$drain}] s 0] \
                [terminal 20 0 $ring 1] [terminal 220 0 $ring 0]
        }
    }
    join $lines \n
}

puts [schematic [lindex $argv 0]]
