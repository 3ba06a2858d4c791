# Write the xschem schematic or symbol of a primitive cell; its sizes stay in cells/.
#   tclsh xschem/primitive_sch.tcl CELL > xschem/CELL.sch
#   tclsh xschem/primitive_sch.tcl CELL sym > xschem/CELL.sym
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
package require cacimo

set header {{v {xschem version=3.4.5 file_version=1.2}} {G {}} {K {}} {V {}} {S {}} {E {}}}

# Ports of each primitive, in the order of the symbol's pins
set ports {
    fet        {d g s @ring}
    mirror     {da db g s @ring}
    sfpair     {da db ga gb sa sb @ring}
    rmos_array {a b g @ring vdd}
    respair    {a1 a2 b1 b2 @ring}
    res        {a b @ring}
}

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

proc resistor_instance {name x y cell model} {
    return "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name
W=\"tcleval(\[dict get \$::cells($cell) w\])\"
L=\"tcleval(\[dict get \$::cells($cell) l\])\"
mult=1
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

# Bars of one resistor in series from net first to net last, in a column at x
proc resistor_chain {prefix x cell model units first last ring pins} {
    set lines {}
    for {set i 0} {$i < $units} {incr i} {
        set y [expr {$i * 80}]
        set top [expr {$i == 0 ? $first : "${prefix}_$i"}]
        set bottom [expr {$i == $units - 1 ? $last : "${prefix}_[expr {$i + 1}]"}]
        lappend lines [resistor_instance R${prefix}$i $x $y $cell $model] \
            [terminal $x [expr {$y - 30}] $top [expr {$pins && $i == 0}]] \
            [terminal $x [expr {$y + 30}] $bottom [expr {$pins && $i == $units - 1}]] \
            [terminal [expr {$x - 20}] $y $ring [expr {$pins && $i == 0}]]
    }
    return $lines
}

proc find_cell {cell} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    foreach path [lsort [glob [file join $root cells *.tcl]]] {
        set cells [cacimo::read_cells $path]
        if {[dict exists $cells $cell]} {
            return [dict get $cells $cell]
        }
    }
    error "$cell: no dict in cells/"
}

proc schematic {cell} {
    set spec [find_cell $cell]
    set model [dict get $spec device]
    set ring [dict get $spec ring]
    set lines $::header

    # The p symbol has its drain at the bottom, the n symbol at the top
    if {[dict get $spec primitive] ni {respair res}} {
        set drain [expr {[dict get [cacimo::device $model] polarity] eq "p" ? 30 : -30}]
    }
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
        sfpair {
            lappend lines [device_instance MA 0 $cell A $model] [device_instance MB 200 $cell A $model] \
                [terminal 20 $drain da 1] [terminal 220 $drain db 1] \
                [terminal -20 0 ga 1] [terminal 180 0 gb 1] \
                [terminal 20 [expr {-$drain}] sa 1] [terminal 220 [expr {-$drain}] sb 1] \
                [terminal 20 0 $ring 1] [terminal 220 0 $ring 0]
        }
        rmos_array {
            # The deep n-well under the p-well is tied to vdd. Magic extracts
            # no device between the two wells, so the pin has no device here.
            lappend lines [terminal 100 0 vdd 1]

            # Units in series along the channel; their drains and sources alternate
            set series [dict get $spec series]
            for {set i 0} {$i < $series} {incr i} {
                set x [expr {$i * 200}]
                set left [expr {$i == 0 ? "a" : "n$i"}]
                set right [expr {$i == $series - 1 ? "b" : "n[expr {$i + 1}]"}]
                set first [expr {$i == 0}]
                set last [expr {$i == $series - 1}]
                lappend lines [device_instance M$i $x $cell A $model] \
                    [terminal [expr {$x + 20}] $drain $left $first] \
                    [terminal [expr {$x - 20}] 0 g $first] \
                    [terminal [expr {$x + 20}] [expr {-$drain}] $right $last] \
                    [terminal [expr {$x + 20}] 0 $ring $first]
            }
        }
        respair {
            set units [dict get $spec units]
            lappend lines {*}[resistor_chain A 0 $cell $model $units a1 a2 $ring 1] \
                {*}[resistor_chain B 200 $cell $model $units b1 b2 $ring 0]
            lappend lines [terminal 180 -30 b1 1] [terminal 180 [expr {($units - 1) * 80 + 30}] b2 1]
        }
        res {
            lappend lines {*}[resistor_chain A 0 $cell $model [dict get $spec units] a b $ring 1]
        }
    }
    join $lines \n
}

# A box with one pin a row on the left; the netlister orders the subcircuit's ports as these pins
proc symbol {cell} {
    set spec [find_cell $cell]
    set pins [string map [list @ring [dict get $spec ring]] [dict get $::ports [dict get $spec primitive]]]
    set height [expr {[llength $pins] * 20 + 20}]
    set lines [list {v {xschem version=3.4.5 file_version=1.2}} {G {}} \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
        {V {}} {S {}} {E {}} \
        "L 4 -40 0 40 0 {}" "L 4 40 0 40 $height {}" "L 4 40 $height -40 $height {}" "L 4 -40 $height -40 0 {}"]
    set y 20
    foreach pin $pins {
        lappend lines "L 7 -60 $y -40 $y {}" \
            "B 5 -62.5 [expr {$y - 2.5}] -57.5 [expr {$y + 2.5}] {name=$pin dir=inout}" \
            "T {$pin} -35 [expr {$y - 6}] 0 0 0.2 0.2 {}"
        incr y 20
    }
    lappend lines "T {@symname} -40 -20 0 0 0.25 0.25 {}" "T {@name} -40 [expr {$height + 5}] 0 0 0.25 0.25 {}"
    join $lines \n
}

if {[lindex $argv 1] eq "sym"} {
    puts [symbol [lindex $argv 0]]
} else {
    puts [schematic [lindex $argv 0]]
}
