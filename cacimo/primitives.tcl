# Primitive cells: each takes a checked dict and draws one cell

# One unit transistor in its own ring (ports d g s and the ring net). Its
# fingers stand in one row, which the ring's long sides keep within the
# latch-up reach however many there are. Only a tall finger can leave the
# middle of the island out of reach.
proc cacimo::draw_fet {name spec} {
    set ring [dict get $spec ring]
    try {
        set ports [draw_array [dict get $spec device] [dict get $spec l_nm] \
            [dict get $spec fingers] 0 {A} [dict create A [dict get $spec w_nm]] \
            [dict create A d] g s $ring]
    } trap {CACIMO REACH} {message} {
        fail $name w [dict get $spec w] "with [dict get $spec fingers] fingers puts $message"
    }
    list $ports [list d g s $ring]
}

# Common-centroid current mirror: A is the reference, B the output, widened by
# the ratio. Gates and sources are common (ports da db g s and the ring net).
proc cacimo::draw_mirror {name spec} {
    set ring [dict get $spec ring]
    set ports [draw_array [dict get $spec device] [dict get $spec l_nm] \
        [dict get $spec fingers] [dict get $spec dummies] [dict get $spec rows] \
        [dict create A [dict get $spec w_nm] B [dict get $spec wout_nm]] \
        [dict create A da B db] g s $ring]
    list $ports [list da db g s $ring]
}

# Two devices interdigitated on a common centroid, each with its own drain,
# gate and source: A on da, ga and sa, B on db, gb and sb (ports da db ga gb
# sa sb and the ring net).
proc cacimo::draw_sfpair {name spec} {
    set ring [dict get $spec ring]
    set w [dict get $spec w_nm]
    set ports [draw_array [dict get $spec device] [dict get $spec l_nm] \
        [dict get $spec fingers] [dict get $spec dummies] [dict get $spec rows] \
        [dict create A $w B $w] [dict create A da B db] [dict create A ga B gb] \
        [dict create A sa B sb] $ring]
    list $ports [list da db ga gb sa sb $ring]
}

# MOSFET resistor: units in parallel from a to b with gate g, in two rows. The
# units of A have a on their left and those of B on their right, and the
# second row is the first with A and B swapped, so both ends share a centroid
# and see the same wiring. The units stand in their own p-well over deep
# n-well (ports a b g, the ring net, which is the body, and vdd, the deep
# n-well's).
proc cacimo::draw_rmos_array {name spec} {
    set ring [dict get $spec ring]
    set half [expr {[dict get $spec units] / 2}]
    set row [string range [string repeat AB $half] 0 [expr {$half - 1}]]
    set w [dict get $spec w_nm]
    set ports [draw_array [dict get $spec device] [dict get $spec l_nm] \
        [dict get $spec fingers] [dict get $spec dummies] [list $row [string map {A B B A} $row]] \
        [dict create A $w B $w] [dict create A b B a] g [dict create A a B b] $ring outline]
    dict set ports vdd [list m1 {*}[deep_well {*}$outline]]
    list $ports [list a b g $ring vdd]
}

# Check the dict, draw the cell and save it; nothing is written on an error.
proc cacimo::generate {path name outdir} {
    set cells [read_cells $path]
    if {![dict exists $cells $name]} {
        error "$path: sets no cells($name)"
    }
    set spec [check_cell $name [dict get $cells $name]]
    if {[dict get $spec primitive] eq "block"} {
        return [generate_block $name $spec $outdir]
    }
    open_cell $name
    lassign [draw_[dict get $spec primitive] $name $spec] rects order
    set index 1
    foreach net $order {
        port $net {*}[lrange [dict get $rects $net] 0 0] $index {*}[lrange [dict get $rects $net] 1 end]
        incr index
    }
    save_cell $name $outdir
}

# Nets along a resistor of n bars in series, from first to last
proc cacimo::chain {first last prefix n} {
    set nets [list $first]
    for {set i 1} {$i < $n} {incr i} { lappend nets ${prefix}_$i }
    lappend nets $last
}

# Two resistors of `units` bars each, in a row ABBA ABBA... between dummies,
# with a row of short dummies at each end (ports a1 a2 b1 b2 and the ring net)
proc cacimo::draw_respair {name spec} {
    set units [dict get $spec units]
    set frame [string repeat . [dict get $spec dummies]]
    set row $frame[string repeat ABBA [expr {$units / 2}]]$frame
    set chains [dict create A [chain a1 a2 A $units] B [chain b1 b2 B $units]]
    set ring [dict get $spec ring]
    set ports [draw_bars [dict get $spec device] [dict get $spec w_nm] [dict get $spec l_nm] \
        $row $chains 1 $ring]
    list $ports [list a1 a2 b1 b2 $ring]
}

# One resistor of `units` bars in series (ports a b and the ring net)
proc cacimo::draw_res {name spec} {
    set units [dict get $spec units]
    set ring [dict get $spec ring]
    set ports [draw_bars [dict get $spec device] [dict get $spec w_nm] [dict get $spec l_nm] \
        [string repeat A $units] [dict create A [chain a b A $units]] 0 $ring]
    list $ports [list a b $ring]
}

# A block from its floorplan, over the cells already built in outdir. Magic
# names the net of each spine, so this runs inside Magic.
proc cacimo::generate_block {name spec outdir} {
    addpath $outdir
    set load [list apply {{dir cell} {cacimo::block::read_mag [file join $dir $cell.mag]}} $outdir]
    set layout [block::layout $spec $load cacimo::spine_net]
    block::write_mag $name $layout [file join $outdir $name.mag]
}

# Net of a metal3 spine of a cell, as Magic traces it
proc cacimo::spine_net {cell rect} {
    load $cell
    box values {*}[lmap v $rect {format %.3fum [expr {$v / 1000.0}]}]
    select clear
    select area metal3
    set net [getnode]
    select clear
    return $net
}
