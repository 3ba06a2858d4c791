# The block generator's own parts: reading cells, tracks, resistor ends and clearances
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require cacimo

source [file join $here helpers.tcl]

proc segment {net x0 x1 args} {
    dict merge [dict create net $net mirror $net x0 $x0 x1 $x1 up 1 down 0 lines 1 pins {} edge ""] $args
}

proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}

# Reading a saved cell
test layout-1.1 {a committed cell gives its box in nm and its ports in port order} -body {
    set mag [cacimo::block::read_mag [file join $root mag cccs_nref.mag]]
    list [dict get $mag bbox] [dict get $mag ports]
} -result {{-890 -290 5870 6020} {d g s vss}}
test layout-1.2 {a missing cell fails} -body {
    error_of {cacimo::block::read_mag [file join $root mag nokit_cell.mag]}
} -match glob -result {no readable */nokit_cell.mag}
test layout-1.3 {a cell with no paint fails} -setup {
    set folder [scratch]
    write_file [file join $folder empty.mag] "magic\ntech sky130A\nmagscale 1 2\n<< end >>\n"
} -body {
    error_of {cacimo::block::read_mag [file join $folder empty.mag]}
} -cleanup {
    file delete -force $folder
} -match glob -result {*empty.mag: no paint}

test layout-1.4 {metal3 pieces split by vias merge into one spine each} -body {
    lsort -integer -index 0 [cacimo::block::spines [dict create rects [dict create \
        metal3 {{0 0 400 1000} {0 1280 400 2000} {1000 0 1400 500}} \
        via2 {{60 1000 340 1280}}]]]
} -result {{0 0 400 2000} {1000 0 1400 500}}

# The schematic's tables
test layout-2.1 {the block's schematic gives 8 ports and 31 instances} -body {
    lassign [cacimo::block::schematic [file join $root xschem cccs_sch.tcl]] ports instances
    list [dict keys $ports] [expr {[llength $instances] / 3}]
} -result {{vdd vss iinp iinn ioutp ioutn vctrl ibias} 31}
test layout-2.2 {a missing schematic fails} -body {
    error_of {cacimo::block::schematic [file join $root xschem nokit_sch.tcl]}
} -match glob -result {schematic */nokit_sch.tcl: no such file}
test layout-2.3 {a garbled schematic fails} -setup {
    set folder [scratch]
    write_file [file join $folder bad_sch.tcl] "set ports \{vdd iopin\nset instances"
} -body {
    error_of {cacimo::block::schematic [file join $folder bad_sch.tcl]}
} -cleanup {
    file delete -force $folder
} -match glob -result {schematic */bad_sch.tcl: cannot read: *}

# Tracks of a channel
test layout-3.1 {mirrored segments of twin nets share one line} -body {
    lassign [cacimo::block::tracks [list \
        [segment xp -20000 -5000 mirror xn] [segment xn 5000 20000 mirror xp]]] assigned count
    list [dict get $assigned 0] [dict get $assigned 1] $count
} -result {0 0 1}
test layout-3.2 {twins that overlap at the axis take two lines} -body {
    lassign [cacimo::block::tracks [list \
        [segment sip -20000 900 mirror sin] [segment sin -900 20000 mirror sip]]] assigned count
    list $count [expr {[dict get $assigned 0] != [dict get $assigned 1]}]
} -result {2 1}
test layout-3.3 {pins from below take lower lines than pins from above, a spare line apart, in both orders} -body {
    set from_below [segment a -5000 5000 up 1 down 0]
    set from_above [segment b -5000 5000 up 0 down 1]
    set both [segment c -5000 5000 up 1 down 1]
    lassign [cacimo::block::tracks [list $from_above $both $from_below]] first
    lassign [cacimo::block::tracks [list $from_below $both $from_above]] second
    list [dict get $first 2] [dict get $first 1] [dict get $first 0] \
        [dict get $second 0] [dict get $second 1] [dict get $second 2]
} -result {0 2 4 0 2 4}
test layout-3.6 {a channel of one band has no spare line} -body {
    lindex [cacimo::block::tracks [list [segment a 0 1000] [segment b 0 1000]]] 1
} -result 2
test layout-3.4 {a wide segment takes as many lines, and the next one starts above them} -body {
    lassign [cacimo::block::tracks [list [segment vop -9000 -1000 lines 3] [segment xp -9000 -1000]]] assigned count
    list [dict get $assigned 0] [dict get $assigned 1] $count
} -result {0 3 4}
test layout-3.5 {segments 700 nm apart share a line, 695 nm apart do not} -body {
    lassign [cacimo::block::tracks [list [segment a 0 1000] [segment b 1700 3000]]] near
    lassign [cacimo::block::tracks [list [segment a 0 1000] [segment b 1695 3000]]] nearer
    list [dict get $near 1] [dict get $nearer 1]
} -result {0 1}

# Resistor ends of a matched pair run equally far along their strips
test layout-4.1 {the ends of twins sit at (h - g) / 2 from the middle and back} -body {
    set cell [dict create ports {a1 a2 b1 b2 vss} strips {a1 {} a2 {} b1 {} b2 {}} \
        heads {a1 2595 a2 8265 b1 4485 b2 6375} rings {}]
    set side [dict create sip left sin right]
    set placement {1 -5430 0}
    set nets {vdd sip vdd sin vss}
    list [cacimo::block::strip_x $cell $placement a2 $nets $side 0] \
        [cacimo::block::strip_x $cell $placement b2 $nets $side 0]
} -result {945 -945}
test layout-4.2 {mirrored, the same cell puts the p end left of the axis} -body {
    set placement {-1 5430 0}
    list [cacimo::block::strip_x $cell $placement a2 $nets $side 0] \
        [cacimo::block::strip_x $cell $placement b2 $nets $side 0]
} -result {-945 945}
test layout-4.3 {each end then runs 1890 nm from its head, as by hand} -body {
    set placement {-1 5430 0}
    set ha [expr {-1 * 8265 + 5430}]
    set hb [expr {-1 * 6375 + 5430}]
    list [expr {abs($ha - [cacimo::block::strip_x $cell $placement a2 $nets $side 0])}] \
        [expr {abs($hb - [cacimo::block::strip_x $cell $placement b2 $nets $side 0])}]
} -result {1890 1890}
test layout-4.4 {shared ends keep a pitch from the twins' places} -body {
    set placement {-1 5430 0}
    set a1 [cacimo::block::strip_x $cell $placement a1 $nets $side 0]
    set b1 [cacimo::block::strip_x $cell $placement b1 $nets $side 0]
    list [expr {$a1 > 0}] [expr {$b1 < 0}] [expr {abs(abs($a1) - 945) >= 800}] [expr {abs(abs($b1) - 945) >= 800}]
} -result {1 1 1 1}

# The router's own clearances
test layout-5.1 {metal2 of two nets 140 nm apart passes} -body {
    cacimo::block::clearances [list {metal2 a {0 0 1000 300}} {metal2 b {0 440 1000 740}}]
} -result {}
test layout-5.2 {metal2 of two nets 135 nm apart fails} -body {
    error_of {cacimo::block::clearances [list {metal2 a {0 0 1000 300}} {metal2 b {0 435 1000 735}}]}
} -result {metal2 of a at 0 0 1000 300 is closer than 140 nm to b at 0 435 1000 735}
test layout-5.3 {metal3 of two nets 295 nm apart fails, in both orders} -body {
    list [error_of {cacimo::block::clearances [list {metal3 a {0 0 400 1000} } {metal3 b {695 0 1095 1000}}]}] \
        [error_of {cacimo::block::clearances [list {metal3 b {695 0 1095 1000}} {metal3 a {0 0 400 1000}}]}]
} -result {{metal3 of a at 0 0 400 1000 is closer than 300 nm to b at 695 0 1095 1000} {metal3 of b at 695 0 1095 1000 is closer than 300 nm to a at 0 0 400 1000}}
test layout-5.4 {metal of one net may touch itself} -body {
    cacimo::block::clearances [list {metal3 a {0 0 400 1000}} {metal3 a {300 0 700 1000}}]
} -result {}
test layout-5.5 {metal2 and metal3 of two nets may cross} -body {
    cacimo::block::clearances [list {metal2 a {0 0 1000 300}} {metal3 b {0 0 400 1000}}]
} -result {}

# The block in x
proc cells_of {widths} {
    set cells [dict create]
    dict for {name width} $widths {
        dict set cells $name [dict create bbox [list 0 0 $width 1000]]
    }
    return $cells
}
test layout-6.1 {a centred cell an odd number of grid steps wide fails} -body {
    error_of {cacimo::block::rows_in_x {gap 2 rows {{centre xa}}} [cells_of {ca 1005}] {xa ca}}
} -result {xa: its cell is an odd number of grid steps wide and cannot be centred}
test layout-6.2 {a pair of two different cells fails} -body {
    error_of {cacimo::block::rows_in_x {gap 2 rows {{pair xp xn}}} [cells_of {ca 1000 cb 1000}] {xp ca xn cb}}
} -result {pair xp xn: two different cells}
test layout-6.3 {a pair stands a gap apart about the axis, p drawn mirrored} -body {
    lindex [cacimo::block::rows_in_x {gap 2 rows {{pair xp xn}}} [cells_of {ca 3000}] {xp ca xn ca}] 0
} -result {{{xp -4000 1} {xn 1000 0}}}
test layout-6.4 {an instance in no row fails} -body {
    error_of {cacimo::block::rows_in_x {gap 2 rows {{centre xa}}} [cells_of {ca 1000}] {xa ca xb ca}}
} -result {xb: placed 0 times in the rows}

cleanupTests
