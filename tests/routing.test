# The two halves of each committed mirror and follower pair, and the two ends
# of the MOSFET resistor, see the same wiring
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here wiring.tcl]
source [file join $here helpers.tcl]

# Counts of one drain, with the other drain called "other"; strip lengths are
# left to the second test
proc half {counts net other} {
    set crossings [dict create]
    dict for {key n} [dict get $counts $net crossings] {
        dict set crossings [string map [list " $other " " other "] $key] $n
    }
    set result [dict remove [dict get $counts $net] crossings strip_nm run_nm]
    dict set result crossings [lsort -stride 2 -index 0 $crossings]
    return $result
}

foreach {number cell dicts} {1 mirror_n mirror_n 2 mirror_p mirror_p 8 cccs_m23 cccs} {
    test routing-$number.1 "$cell: da and db have equal strips, tracks, spines, vias and crossings" -body {
        set counts [wiring [file join $root mag $cell.mag]]
        expr {[half $counts da db] eq [half $counts db da]}
    } -result 1

    # A strip covers its unit, and a unit of db is taller by the ratio, half of
    # it at each end. So each strip of db is longer by that half, and its run
    # beyond the contacts shorter by the same.
    test routing-$number.2 "$cell: the strips of da and db differ only by the taller units of db" -body {
        set counts [wiring [file join $root mag $cell.mag]]
        set spec [cacimo::check_cell $cell [dict get [cacimo::read_cells [file join $root cells $dicts.tcl]] $cell]]
        set half [expr {[dict get $counts da strips] * ([dict get $spec wout_nm] - [dict get $spec w_nm]) / 2}]
        expr {[dict get $counts db strip_nm] - [dict get $counts da strip_nm] == $half
            && [dict get $counts da run_nm] - [dict get $counts db run_nm] == $half}
    } -result 1
}

# Counts of one net of a pair with every net of the other device named as
# its partner, so that B's counts read as A's
proc swapped {counts net} {
    set names {da db db da ga gb gb ga sa sb sb sa}
    set crossings [dict create]
    dict for {key n} [dict get $counts $net crossings] {
        dict set crossings [string map $names $key] $n
    }
    set result [dict remove [dict get $counts $net] crossings]
    dict set result crossings [lsort -stride 2 -index 0 $crossings]
    return $result
}

proc own {counts net} {
    set result [dict remove [dict get $counts $net] crossings]
    dict set result crossings [lsort -stride 2 -index 0 [dict get $counts $net crossings]]
    return $result
}

# Nets of A against those of B, as 1 where they count the same
proc alike {counts} {
    lmap {a b} {da db ga gb sa sb} {
        expr {[own $counts $a] eq [swapped $counts $b]}
    }
}

foreach {number cell} {5 cccs_sf 6 cccs_psrc} {
    test routing-$number.1 "$cell: da and db, ga and gb, sa and sb have equal strips, tracks, spines, vias and crossings" -body {
        alike [wiring [file join $root mag $cell.mag]]
    } -result {1 1 1}
}

# A gate stub cut from its track must show up
proc without_gate_via1 {path} {
    set lines [split [read_file $path] \n]
    set start [lsearch -exact $lines "<< via1 >>"]
    set lowest ""
    for {set i [expr {$start + 1}]} {[string match "rect *" [lindex $lines $i]]} {incr i} {
        set y [lindex [lindex $lines $i] 2]
        if {$lowest eq "" || $y < $lowesty} {
            set lowest $i
            set lowesty $y
        }
    }
    set path [file join [scratch] [file tail $path]]
    write_file $path [join [lreplace $lines $lowest $lowest] \n]
}

test routing-7.1 "cccs_sf with its lowest via1, on a gate track, removed counts apart on the gates only" -body {
    alike [wiring [without_gate_via1 [file join $root mag cccs_sf.mag]]]
} -result {1 0 1}

# A track cut from its spine must show up, on either drain
proc without_via2 {path side} {
    set lines [split [read_file $path] \n]
    set start [lsearch -exact $lines "<< via2 >>"]
    set best ""
    for {set i [expr {$start + 1}]} {[string match "rect *" [lindex $lines $i]]} {incr i} {
        set x [lindex [lindex $lines $i] 1]
        if {($side eq "left" && $x < 0 && ($best eq "" || $x > $bestx))
                || ($side eq "right" && $x > 0 && ($best eq "" || $x < $bestx))} {
            set best $i
            set bestx $x
        }
    }
    set path [file join [scratch] [file tail $path]]
    write_file $path [join [lreplace $lines $best $best] \n]
}

foreach {number side} {3 left 4 right} {
    test routing-$number.1 "mirror_n with the innermost via2 on the $side removed counts apart" -body {
        set counts [wiring [without_via2 [file join $root mag mirror_n.mag] $side]]
        list [expr {[half $counts da db] eq [half $counts db da]}] [expr {[half $counts db da] eq [half $counts da db]}]
    } -result {0 0}
}

# The two resistors of each committed resistor pair see the same wiring. Each
# net of A counts as its partner of B, with A and B swapped in the names of
# what it crosses.
proc canonical {counts} {
    set result {}
    foreach net [lsort [dict keys $counts]] {
        set tally [dict get $counts $net]
        dict set tally crossings [lsort -stride 2 -index 0 [dict get $tally crossings]]
        lappend result $net $tally
    }
    return $result
}

proc swapped {counts} {
    set swap {a b b a A B B A}
    set result [dict create]
    dict for {net tally} $counts {
        set crossings [dict create]
        dict for {key n} [dict get $tally crossings] {
            dict set crossings [string map $swap $key] $n
        }
        dict set tally crossings $crossings
        dict set result [string map $swap $net] $tally
    }
    return $result
}

foreach {number cell} {5 cccs_rin 6 cccs_rdeg 7 cccs_rbody} {
    test routing-$number.1 "$cell: A and B have equal strips, tracks, vias and crossings" -body {
        set counts [wiring [file join $root mag $cell.mag]]
        expr {[canonical $counts] eq [canonical [swapped $counts]]}
    } -result 1
}

# A via taken away must show up
test routing-8.1 {cccs_rin without its first via1 counts apart} -body {
    set lines [split [read_file [file join $root mag cccs_rin.mag]] \n]
    set first [expr {[lsearch -exact $lines "<< via1 >>"] + 1}]
    set path [write_file [file join [scratch] cccs_rin.mag] [join [lreplace $lines $first $first] \n]]
    set counts [wiring $path]
    expr {[canonical $counts] eq [canonical [swapped $counts]]}
} -result 0

# The two ends of the MOSFET resistor see the same wiring, each counting as
# the other with a and b swapped in what it crosses
proc ends {path} {
    dict filter [wiring $path] key a b
}

test routing-9.1 {cccs_rmos: a and b have equal strips, tracks, spines, vias and crossings} -body {
    set counts [ends [file join $root mag cccs_rmos.mag]]
    list [dict get $counts a via1] [expr {[canonical $counts] eq [canonical [swapped $counts]]}]
} -result {2 1}

test routing-9.2 {cccs_rmos with the innermost via2 on the right, on b, removed counts apart} -body {
    set counts [ends [without_via2 [file join $root mag cccs_rmos.mag] right]]
    list [dict get $counts b via2] [expr {[canonical $counts] eq [canonical [swapped $counts]]}]
} -result {3 0}

cleanupTests
