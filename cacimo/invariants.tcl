# Layout invariants read from a flat .mag and its .ext: common centroid,
# dummies on every side of each matched array, and a closed, contacted and
# tied guard ring. A pair of devices with gates of their own must also be
# interdigitated, and a p-well over deep n-well needs an n-tap ring of its own.
# Every coordinate is in Magic's internal unit of the file (5 nm here).

namespace eval cacimo::inv {
    # Layers the check understands; a device on any other gate or body layer
    # cannot be classified and fails the cell.
    variable gates {nmos nmoslvt pmoslvt nnmos}
    variable bodies {ppolyres}
    variable diffs {ndiff ndiffc pdiff pdiffc mvndiff mvndiffc mvpdiff mvpdiffc}
    variable otherdevices {pmos pmoshvt pmosmvt scnmos scpmos mvnmos mvpmos npolyres
        xpolyres varactor mvvaractor ndiode pdiode nndiode mvndiode mvpdiode
        ndiodelvt pdiodelvt pdiodehvt mimcap mimcap2 pnp npn}
    variable taps {psubdiff psubdiffcont nsubdiff nsubdiffcont mvpsubdiff
        mvpsubdiffcont mvnsubdiff mvnsubdiffcont}
    variable tapcontacts {psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont}
    variable mosfets {nfet_01v8 nfet_01v8_lvt nfet_03v3_nvt pfet_01v8_lvt}
    variable grid 5
    variable reach 1000

    # Most units of one device side by side along a row of a pair
    variable sidebyside 2

    # Longest stretch of a ring side without a contact up to metal1 (2 um)
    variable contactgap 400

    # Net of the n-tap ring around a deep n-well; the cccs ties every deep
    # n-well to its supply
    variable deepwell vdd
}

# Sections of a .mag: layer -> list of {x0 y0 x1 y1}, and the label names
proc cacimo::inv::read_mag {text} {
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "magic" || [lindex $lines end] ne "<< end >>"} {
        error "not a complete .mag file"
    }
    set layers [dict create]
    set labels {}
    set scale {1 1}
    set layer ""
    set rects {}
    foreach line [lrange $lines 1 end-1] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        switch -regexp -matchvar match -- $line {
            {^tech (\S+)$} {
                if {[lindex $match 1] ne "sky130A"} { error "technology [lindex $match 1], not sky130A" }
            }
            {^magscale (\d+) (\d+)$} { set scale [lrange $match 1 2] }
            {^timestamp -?\d+$} {}
            {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} {
                if {$layer ne "checkpaint"} {
                    lappend rects $layer [lrange $match 1 4]
                }
            }
            {^rlabel \S+ (?:s )?-?\d+ -?\d+ -?\d+ -?\d+ -?\d+ (\S+)$} -
            {^flabel \S+ (?:s )?-?\d+ -?\d+ -?\d+ -?\d+ .* (\S+)$} {
                lappend labels [lindex $match 1]
            }
            {^port \d+ \S+$} {}
            {^string \S+ } {}
            {^(use|box|transform) } { error "has subcells; the check reads flat cells" }
            default { error "cannot read the line '$line'" }
        }
    }
    # Without magscale a unit is a lambda (10 nm); the check works in 5 nm
    lassign $scale numerator denominator
    if {(2 * $numerator) % $denominator} {
        error "magscale $numerator $denominator puts coordinates off the 5 nm grid"
    }
    set factor [expr {2 * $numerator / $denominator}]
    foreach {layer r} $rects {
        dict lappend layers $layer [lmap v $r {expr {$v * $factor}}]
    }
    dict create layers $layers labels $labels
}

# Devices and ports of a .ext file
proc cacimo::inv::read_ext {text} {
    set devices {}
    set ports {}
    if {![regexp -line {^scale \d+ \d+ (\d+)$} $text -> length] || $length != 500000} {
        error "the extraction is not in 5 nm units"
    }
    foreach line [split $text \n] {
        if {[regexp {^port "([^"]+)"} $line -> name]} {
            lappend ports $name
        } elseif {[regexp {^device (\S+) (\S+) (-?\d+) (-?\d+) -?\d+ -?\d+ (.*)$} $line -> class model x y rest]} {
            set nets [regexp -all -inline {"[^"]*"} $rest]
            set device [dict create class $class model $model x $x y $y \
                nets [lmap n $nets {string trim $n \"}]]
            foreach {-> key value} [regexp -all -inline {(?:^| )([wl])=(\d+)} [lindex [split $rest \"] 0]] {
                dict set device $key $value
            }
            lappend devices $device
        } elseif {[regexp {^device } $line]} {
            error "cannot read the device line '$line'"
        }
    }
    dict create devices $devices ports $ports
}

# Connected pieces of a list of rectangles (touching counts)
proc cacimo::inv::pieces {rects} {
    set n [llength $rects]
    set parent {}
    for {set i 0} {$i < $n} {incr i} { lappend parent $i }
    set find [list apply {{parentvar i} {
        upvar 1 $parentvar parent
        while {[lindex $parent $i] != $i} { set i [lindex $parent $i] }
        return $i
    }}]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] a0 b0 a1 b1
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $rects $j] c0 d0 c1 d1
            if {$a0 <= $c1 && $c0 <= $a1 && $b0 <= $d1 && $d0 <= $b1} {
                lset parent [{*}$find parent $i] [{*}$find parent $j]
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $n} {incr i} {
        dict lappend groups [{*}$find parent $i] [lindex $rects $i]
    }
    dict values $groups
}

# Area and doubled first moments of a piece, as exact integers
proc cacimo::inv::moments {rects} {
    set area 0
    set mx 0
    set my 0
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        set a [expr {($x1 - $x0) * ($y1 - $y0)}]
        incr area $a
        incr mx [expr {$a * ($x0 + $x1)}]
        incr my [expr {$a * ($y0 + $y1)}]
    }
    list $area $mx $my
}

proc cacimo::inv::bbox {rects} {
    set xs0 {}; set ys0 {}; set xs1 {}; set ys1 {}
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        lappend xs0 $x0; lappend ys0 $y0; lappend xs1 $x1; lappend ys1 $y1
    }
    list [tcl::mathfunc::min {*}$xs0] [tcl::mathfunc::min {*}$ys0] \
        [tcl::mathfunc::max {*}$xs1] [tcl::mathfunc::max {*}$ys1]
}

proc cacimo::inv::inside {x y rects} {
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        if {$x >= $x0 && $x < $x1 && $y >= $y0 && $y < $y1} { return 1 }
    }
    return 0
}

# Pair each gate or body piece with its extracted device. Returns a list of
# dicts (kind mos or res, model, nets, size, rects), or errors naming what is
# left.
proc cacimo::inv::devices {mag ext} {
    variable gates
    variable bodies
    variable otherdevices
    variable mosfets

    set layers [dict get $mag layers]
    foreach layer $otherdevices {
        if {[dict exists $layers $layer]} {
            error "cannot classify the device on layer $layer"
        }
    }
    set found {}
    foreach layer [concat $gates $bodies] {
        if {![dict exists $layers $layer]} { continue }
        foreach piece [pieces [dict get $layers $layer]] {
            lappend found [list [expr {$layer in $bodies ? "res" : "mos"}] $piece]
        }
    }

    set result {}
    set used {}
    foreach device [dict get $ext devices] {
        set model [regsub {^sky130_fd_pr__} [dict get $device model] {}]
        if {$model in $mosfets} {
            set kind mos
        } elseif {[string match res_high_po* $model]} {
            set kind res
            set model res_high_po
        } else {
            error "cannot classify the device $model"
        }
        set nets [dict get $device nets]
        if {[llength $nets] != 4} {
            error "cannot classify the $model at [dict get $device x] [dict get $device y]: [llength $nets] terminals"
        }
        set match -1
        for {set i 0} {$i < [llength $found]} {incr i} {
            lassign [lindex $found $i] k piece
            if {$k eq $kind && [inside [dict get $device x] [dict get $device y] $piece]} {
                set match $i
                break
            }
        }
        if {$match < 0 || $match in $used} {
            error "cannot place the $model at [dict get $device x] [dict get $device y] on a gate or body"
        }
        lappend used $match
        set piece [lindex $found $match 1]

        # Transistors by W and L, resistor bodies by their outline
        if {$kind eq "mos"} {
            if {![dict exists $device w] || ![dict exists $device l]} {
                error "cannot read the W and L of the $model at [dict get $device x] [dict get $device y]"
            }
            set size [list [dict get $device w] [dict get $device l]]
        } else {
            lassign [bbox $piece] x0 y0 x1 y1
            set size [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
        }
        lassign $nets body control first second
        lappend result [dict create kind $kind model $model body $body control $control \
            ends [list $first $second] size $size rects $piece]
    }
    if {[llength $used] != [llength $found]} {
        error "cannot classify [expr {[llength $found] - [llength $used]}] gate or body pieces that extract as no device"
    }
    return $result
}

# Matched arrays among the devices whose ends differ: transistors grouped by
# drain, resistors by the end nets of their bars in series, and groups of one
# model joined when they share a source, gate or end net, or when they are
# resistors whose bodies interleave. A pair of devices with gates of their own
# shares no net, so sets of one model and size also join when the outlines of
# their gates overlap, which they do when their units stand among each other.
# Each set is a dict of groups (key -> gate pieces), devices (indices into
# devices) and owners (index -> key).
proc cacimo::inv::arrays {devices ports} {
    set active {}
    set count [dict create]
    for {set i 0} {$i < [llength $devices]} {incr i} {
        set d [lindex $devices $i]
        if {[idle $d]} { continue }
        lassign [dict get $d ends] a b
        lappend active $i
        if {[dict get $d kind] eq "mos"} {
            dict incr count $a
            dict incr count $b
        }
    }

    set outer [series $devices $active $ports]

    # The source is the end net that more transistors share
    set groups [dict create]
    foreach i $active {
        set d [lindex $devices $i]
        lassign [dict get $d ends] a b
        if {[dict get $d kind] eq "mos"} {
            set na [dict get $count $a]
            set nb [dict get $count $b]
            if {$na > $nb || ($na == $nb && [string compare $a $b] < 0)} {
                set links [list $a [dict get $d control]]
                set key [list [dict get $d model] $b]
            } else {
                set links [list $b [dict get $d control]]
                set key [list [dict get $d model] $a]
            }
        } else {
            set links [dict get $outer $i]
            set key [list [dict get $d model] $links]
        }
        dict lappend groups $key [dict create links $links index $i]
    }

    # Join groups that share a link net, or resistors whose outlines overlap
    set sets {}
    foreach key [dict keys $groups] {
        set links {}
        set rects {}
        foreach member [dict get $groups $key] {
            set d [lindex $devices [dict get $member index]]
            lappend links {*}[dict get $member links]
            if {[dict get $d kind] eq "res"} { lappend rects {*}[dict get $d rects] }
        }
        set box [expr {[llength $rects] ? [bbox $rects] : {}}]
        set joined [list $key]
        set keep {}
        foreach s $sets {
            lassign $s keys netlist outline
            if {[lindex $keys 0 0] eq [lindex $key 0] && ([shares $netlist $links] || [interleave $outline $box])} {
                lappend joined {*}$keys
                lappend links {*}$netlist
                if {[llength $box]} { set box [bbox [list $box $outline]] }
            } else {
                lappend keep $s
            }
        }
        set sets [lappend keep [list $joined [lsort -unique $links] $box]]
    }

    # Join sets whose gates lie among each other
    set placed {}
    foreach s $sets {
        set keys [lindex $s 0]
        set indices {}
        foreach key $keys {
            foreach member [dict get $groups $key] { lappend indices [dict get $member index] }
        }
        set model [lindex $keys 0 0]
        set sizes [lsort -unique [lmap i $indices {dict get [lindex $devices $i] size}]]
        set box [bbox [concat {*}[lmap i $indices {dict get [lindex $devices $i] rects}]]]
        set joined 0
        for {set k 0} {$k < [llength $placed]} {incr k} {
            lassign [lindex $placed $k] others othermodel othersizes otherbox
            if {$othermodel eq $model && $othersizes eq $sizes && [overlapping $box $otherbox]} {
                lset placed $k [list [concat $others $keys] $model $sizes [bbox [list $box $otherbox]]]
                set joined 1
                break
            }
        }
        if {!$joined} {
            lappend placed [list $keys $model $sizes $box]
        }
    }

    set result {}
    foreach s $placed {
        set members [dict create]
        set indices {}
        set owners [dict create]
        foreach key [lsort [lindex $s 0]] {
            set rects {}
            foreach member [dict get $groups $key] {
                set i [dict get $member index]
                lappend rects [dict get [lindex $devices $i] rects]
                lappend indices $i
                dict set owners $i $key
            }
            dict set members $key $rects
        }
        lappend result [dict create groups $members devices $indices owners $owners]
    }
    return $result
}

# Do two boxes share some area?
proc cacimo::inv::overlapping {a b} {
    lassign $a x0 y0 x1 y1
    lassign $b u0 v0 u1 v1
    expr {$x0 < $u1 && $u0 < $x1 && $y0 < $v1 && $v0 < $y1}
}

# Resistor bars in series: a net that is no port, and that joins the ends of
# two bars of one model and no other terminal, lies inside one resistor.
# Returns each active bar's index -> the sorted end nets of its resistor.
proc cacimo::inv::series {devices active ports} {
    set uses [dict create]
    for {set i 0} {$i < [llength $devices]} {incr i} {
        set d [lindex $devices $i]
        set terminals [dict get $d ends]
        if {[dict get $d kind] eq "mos"} { lappend terminals [dict get $d control] }
        foreach net $terminals { dict lappend uses $net $i }
    }

    # Each bar starts as its own resistor, and a joining net merges two
    set owner [dict create]
    set bars [lmap i $active {expr {[dict get [lindex $devices $i] kind] eq "res" ? $i : [continue]}}]
    foreach i $bars { dict set owner $i $i }
    set inside {}
    dict for {net users} $uses {
        if {$net in $ports || [llength $users] != 2} { continue }
        lassign $users i j
        if {$i ni $bars || $j ni $bars || $i == $j
                || [dict get [lindex $devices $i] model] ne [dict get [lindex $devices $j] model]} {
            continue
        }
        lappend inside $net
        set from [dict get $owner $j]
        set to [dict get $owner $i]
        dict for {k o} $owner {
            if {$o == $from} { dict set owner $k $to }
        }
    }

    set ends [dict create]
    foreach i $bars {
        foreach net [dict get [lindex $devices $i] ends] {
            if {$net ni $inside} { dict lappend ends [dict get $owner $i] $net }
        }
    }
    set result [dict create]
    foreach i $bars {
        set o [dict get $owner $i]
        dict set result $i [lsort -unique [expr {[dict exists $ends $o] ? [dict get $ends $o] : {}}]]
    }
    return $result
}

# Do two outlines overlap by more than their edges? An empty one never does.
proc cacimo::inv::interleave {a b} {
    if {![llength $a] || ![llength $b]} { return 0 }
    lassign $a a0 b0 a1 b1
    lassign $b c0 d0 c1 d1
    expr {$a0 < $c1 && $c0 < $a1 && $b0 < $d1 && $d0 < $b1}
}

# A dummy has both ends on one net
proc cacimo::inv::idle {device} {
    lassign [dict get $device ends] a b
    expr {$a eq $b}
}

# Do two lists of nets have a net in common?
proc cacimo::inv::shares {a b} {
    foreach net $a { if {$net in $b} { return 1 } }
    return 0
}

# A transistor of units in parallel, as a MOSFET resistor is, has one group
# and nothing to match it with: a set of one group whose transistors all lie
# between the same two nets, in two units or more. A single device of several
# fingers is one unit and stays out.
proc cacimo::inv::two_ended {set devices units} {
    if {[dict size [dict get $set groups]] != 1} { return 0 }
    set members [dict get $set devices]
    set ends {}
    foreach i $members {
        set d [lindex $devices $i]
        if {[dict get $d kind] ne "mos"} { return 0 }
        lappend ends [lsort [dict get $d ends]]
    }
    if {[llength [lsort -unique $ends]] != 1} { return 0 }
    set held [lmap u $units {expr {[shares [dict get $u devices] $members] ? 1 : [continue]}}]
    expr {[llength $held] >= 2}
}

# The set of a transistor of units in parallel, with its one group named by
# both ends
proc cacimo::inv::by_ends {set devices} {
    set first [lindex $devices [lindex [dict get $set devices] 0]]
    set key [list [dict get $first model] [lsort [dict get $first ends]]]
    dict set set groups [dict create $key [concat {*}[dict values [dict get $set groups]]]]
}

# Distance in nm between the gate edges that each end of a transistor of
# units in parallel owns, as {distance ends}. Magic lists a gate's terminals
# from the leftmost, the lowest first where they share an x, so the first end
# owns the left edge of a gate across x and the bottom edge of one along x.
# Each edge is weighted by its width.
proc cacimo::inv::ends_offset {set devices} {
    variable grid
    set sums [dict create]
    foreach i [dict get $set devices] {
        set d [lindex $devices $i]
        lassign [bbox [dict get $d rects]] x0 y0 x1 y1
        lassign [dict get $d size] w l
        lassign [dict get $d ends] first second
        if {$x1 - $x0 == $l} {
            set edges [list $first [expr {2 * $x0}] [expr {$y0 + $y1}] $second [expr {2 * $x1}] [expr {$y0 + $y1}]]
        } else {
            set edges [list $first [expr {$x0 + $x1}] [expr {2 * $y0}] $second [expr {$x0 + $x1}] [expr {2 * $y1}]]
        }
        foreach {net x y} $edges {
            if {![dict exists $sums $net]} { dict set sums $net {0 0 0} }
            lassign [dict get $sums $net] weight mx my
            dict set sums $net [list [expr {$weight + $w}] [expr {$mx + $w * $x}] [expr {$my + $w * $y}]]
        }
    }
    lassign [lsort [dict keys $sums]] a b
    lassign [dict get $sums $a] wa xa ya
    lassign [dict get $sums $b] wb xb yb
    if {$xa * $wb == $xb * $wa && $ya * $wb == $yb * $wa} {
        return [list 0.0 "$a/$b"]
    }
    set dx [expr {(double($xa) / $wa - double($xb) / $wb) / 2 * $grid}]
    set dy [expr {(double($ya) / $wa - double($yb) / $wb) / 2 * $grid}]
    list [expr {max(hypot($dx, $dy), 1e-6)}] "$a/$b"
}

# Largest distance in nm between the centroid of any group and the first one
proc cacimo::inv::centroid_offset {members} {
    variable grid
    set worst 0.0
    set first ""
    dict for {key pieces} $members {
        set area 0; set mx 0; set my 0
        foreach piece $pieces {
            lassign [moments $piece] a x y
            incr area $a; incr mx $x; incr my $y
        }
        if {$first eq ""} {
            set first [list $area $mx $my]
            continue
        }
        lassign $first a0 x0 y0
        # Exact test first, so rounding never passes an offset
        if {$mx * $a0 == $x0 * $area && $my * $a0 == $y0 * $area} { continue }
        set dx [expr {($mx / (2.0 * $area) - $x0 / (2.0 * $a0)) * $grid}]
        set dy [expr {($my / (2.0 * $area) - $y0 / (2.0 * $a0)) * $grid}]
        set worst [expr {max($worst, hypot($dx, $dy), 1e-6)}]
    }
    return $worst
}

# Units: a transistor's island of diffusion with every gate on it, or a
# resistor's own body. Returns dicts of box and devices (indices).
proc cacimo::inv::units {mag devices} {
    variable gates
    variable diffs
    set islands [pieces [layer_rects [dict get $mag layers] [concat $diffs $gates]]]
    set owner [dict create]
    for {set k 0} {$k < [llength $islands]} {incr k} {
        foreach r [lindex $islands $k] { dict set owner $r $k }
    }
    set result {}
    set found [dict create]
    for {set i 0} {$i < [llength $devices]} {incr i} {
        set d [lindex $devices $i]
        if {[dict get $d kind] eq "res"} {
            lappend result [dict create box [bbox [dict get $d rects]] devices [list $i]]
        } else {
            dict lappend found [dict get $owner [lindex [dict get $d rects] 0]] $i
        }
    }
    dict for {k indices} $found {
        lappend result [dict create box [bbox [lindex $islands $k]] devices $indices]
    }
    return $result
}

proc cacimo::inv::layer_rects {layers names} {
    set rects {}
    foreach name $names {
        if {[dict exists $layers $name]} { lappend rects {*}[dict get $layers $name] }
    }
    return $rects
}

# Doubled centre of a box, so that it stays an integer
proc cacimo::inv::centre {box} {
    lassign $box x0 y0 x1 y1
    list [expr {$x0 + $x1}] [expr {$y0 + $y1}]
}

proc cacimo::inv::position {box} {
    variable grid
    lassign [centre $box] x y
    format "%.3f, %.3f um" [expr {$x * $grid / 2000.0}] [expr {$y * $grid / 2000.0}]
}

proc cacimo::inv::um {value} {
    variable grid
    format %.3f [expr {$value * $grid / 1000.0}]
}

# The lattice that puts the most unit centres on it along one axis, as
# {pitch offset}, or {0 centre} for units in one line. No pitch is shorter
# than the smallest unit, so a unit moved by a few nm stays off the lattice
# and the others keep it where it was.
proc cacimo::inv::lattice {centres extent} {
    set distinct [lsort -integer -unique $centres]
    set pitches {}
    foreach a $distinct {
        foreach b $distinct {
            if {$b - $a >= $extent} { lappend pitches [expr {$b - $a}] }
        }
    }
    set best {0 0 0}
    foreach pitch [lsort -integer -unique $pitches] {
        set counts [dict create]
        foreach c $centres { dict incr counts [expr {$c % $pitch}] }
        foreach offset [lsort -integer [dict keys $counts]] {
            if {[dict get $counts $offset] > [lindex $best 0]} {
                set best [list [dict get $counts $offset] $pitch $offset]
            }
        }
    }
    if {[lindex $best 1]} {
        return [lrange $best 1 2]
    }

    # One line: the most common centre
    set counts [dict create]
    foreach c $centres { dict incr counts $c }
    set line [lindex $distinct 0]
    foreach c $distinct {
        if {[dict get $counts $c] > [dict get $counts $line]} { set line $c }
    }
    list 0 $line
}

proc cacimo::inv::snap {axis c} {
    lassign $axis pitch offset
    if {$pitch == 0} { return $offset }
    expr {$offset + round(double($c - $offset) / $pitch) * $pitch}
}

proc cacimo::inv::on_axis {axis c} {
    lassign $axis pitch offset
    if {$pitch == 0} { return [expr {$c == $offset}] }
    expr {($c - $offset) % $pitch == 0}
}

# What a dummy of the array must match: model, device sizes, gates per unit,
# the outlines of its units and their lattice along x and y
proc cacimo::inv::describe {set devices units} {
    set members [dict get $set devices]
    set own [lmap u $units {expr {[shares [dict get $u devices] $members] ? $u : [continue]}}]
    set first [lindex $devices [lindex $members 0]]
    set xs {}; set ys {}; set widths {}; set heights {}
    foreach u $own {
        lassign [dict get $u box] x0 y0 x1 y1
        lassign [centre [dict get $u box]] x y
        lappend xs $x; lappend ys $y
        lappend widths [expr {$x1 - $x0}]
        lappend heights [expr {$y1 - $y0}]
    }
    dict create \
        name [join [lmap key [dict keys [dict get $set groups]] {join [lindex $key 1] -}] /] \
        kind [dict get $first kind] model [dict get $first model] \
        sizes [lsort -unique [lmap i $members {dict get [lindex $devices $i] size}]] \
        fingers [lsort -integer -unique [lmap u $own {llength [dict get $u devices]}]] \
        units $own widths [lsort -integer -unique $widths] heights [lsort -integer -unique $heights] \
        box [bbox [lmap u $own {dict get $u box}]] \
        x [lattice $xs [expr {2 * [tcl::mathfunc::min {*}$widths]}]] \
        y [lattice $ys [expr {2 * [tcl::mathfunc::min {*}$heights]}]]
}

# Longest run of units of one group side by side along a row of the array,
# that is in neighbouring columns of its lattice on one row of it, as
# {length key row}, the first of equals; row is the doubled centre line
proc cacimo::inv::longest_run {array owners} {
    lassign [dict get $array x] pitch offset
    set rows [dict create]
    foreach u [dict get $array units] {
        lassign [centre [dict get $u box]] cx cy
        set column [expr {$pitch ? round(double($cx - $offset) / $pitch) : 0}]
        dict lappend rows [snap [dict get $array y] $cy] \
            [list $column [dict get $owners [lindex [dict get $u devices] 0]]]
    }
    set best {0 {} {}}
    foreach row [lsort -integer [dict keys $rows]] {
        set run 0
        set last {}
        foreach entry [lsort -integer -index 0 [dict get $rows $row]] {
            lassign $entry column key
            if {[llength $last] && $key eq [lindex $last 1] && $column == [lindex $last 0] + 1} {
                incr run
            } else {
                set run 1
            }
            if {$run > [lindex $best 0]} {
                set best [list $run $key $row]
            }
            set last $entry
        }
    }
    return $best
}

# Index of the box whose centre lies nearest to the centre of box, the
# first of equals
proc cacimo::inv::nearest {box boxes} {
    lassign [centre $box] x y
    set best 0
    set least ""
    for {set k 0} {$k < [llength $boxes]} {incr k} {
        lassign [centre [lindex $boxes $k]] bx by
        set distance [expr {($bx - $x) ** 2 + ($by - $y) ** 2}]
        if {$least eq "" || $distance < $least} {
            set least $distance
            set best $k
        }
    }
    return $best
}

# Why a dummy device is not off, or "" when every terminal is on the ring
proc cacimo::inv::untied {device ring} {
    lassign [dict get $device ends] end
    set gate [dict get $device control]
    if {[dict get $device kind] eq "res"} {
        return [expr {$end eq $ring ? "" : "both ends on $end, not $ring"}]
    }
    if {$gate eq $end && $end ne $ring} {
        return "gate, source and drain on $end, not $ring"
    }
    set wrong {}
    if {$gate ne $ring} { lappend wrong "gate on $gate" }
    if {$end ne $ring} { lappend wrong "source and drain on $end" }
    if {[llength $wrong]} {
        return "[join $wrong { and }], not $ring"
    }
    return ""
}

# Why a dummy unit is not one of the array's, or "" when it is. A resistor
# array in one line also takes short end bars of its own width beyond it.
proc cacimo::inv::misfit {unit array devices} {
    set name [dict get $array name]
    set indices [dict get $unit devices]
    set box [dict get $unit box]
    lassign $box x0 y0 x1 y1
    lassign [dict get $array box] ax0 ay0 ax1 ay1
    set beyond [dict create \
        x [expr {$x1 <= $ax0 || $x0 >= $ax1}] \
        y [expr {$y1 <= $ay0 || $y0 >= $ay1}]]

    set model [dict get [lindex $devices [lindex $indices 0]] model]
    if {$model ne [dict get $array model]} {
        return "$model, not the [dict get $array model] of $name"
    }
    if {[llength $indices] ni [dict get $array fingers]} {
        return "[llength $indices] gates, not [join [dict get $array fingers] { or }] as in $name"
    }

    foreach i $indices {
        set size [dict get [lindex $devices $i] size]
        if {$size in [dict get $array sizes]} { continue }
        lassign $size a b
        if {[dict get $array kind] eq "mos"} {
            return "W [um $a] um and L [um $b] um, unlike every unit of $name"
        }
        # An end bar of a row of bars is as wide as they are, a column's as tall
        set end 0
        foreach axis {y x} k {0 1} extents {widths heights} {
            if {[lindex [dict get $array $axis] 0] == 0 && [dict get $beyond $axis]
                    && [lindex $size $k] in [dict get $array $extents]} {
                set end 1
            }
        }
        if {!$end} {
            return "a bar of [um $a] by [um $b] um, unlike every bar of $name"
        }
    }

    lassign [centre $box] cx cy
    foreach axis {x y} c [list $cx $cy] {
        set lattice [dict get $array $axis]
        if {[on_axis $lattice $c]} { continue }
        if {[lindex $lattice 0] == 0 && [dict get $beyond $axis]} { continue }
        return "off the pitch of $name"
    }
    return ""
}

# Sides on which some edge unit of the array has no dummy of the array in
# the slot beyond it: one pitch out on the lattice, or in line and within
# reach where the array is a single row or column. A unit with another unit
# of the array beyond it is not on that edge.
proc cacimo::inv::missing_sides {array dummies} {
    variable reach
    set boxes [lmap u [dict get $array units] {dict get $u box}]
    set missing {}
    foreach side {left right bottom top} axis {x x y y} sign {-1 1 -1 1} {
        set along [dict get $array $axis]
        set across [dict get $array [expr {$axis eq "x" ? "y" : "x"}]]
        set k [expr {$axis eq "x" ? 0 : 1}]
        foreach box $boxes {
            if {[beside $box $boxes $side 0]} { continue }
            set c [lindex [centre $box] $k]
            set wanted [snap $across [lindex [centre $box] 1-$k]]
            set slot [expr {[snap $along $c] + $sign * [lindex $along 0]}]
            set found 0
            foreach d $dummies {
                set dbox [dict get $d box]
                if {[lindex [centre $dbox] 1-$k] != $wanted} { continue }
                if {[lindex $along 0] ? [lindex [centre $dbox] $k] == $slot
                        : [beside $box [list $dbox] $side $reach]} {
                    set found 1
                    break
                }
            }
            if {!$found} {
                lappend missing $side
                break
            }
        }
    }
    return $missing
}

# Is any of boxes beyond g on that side, overlapping it across, within reach (0: any)?
proc cacimo::inv::beside {g boxes side reach} {
    lassign $g x0 y0 x1 y1
    foreach n $boxes {
        lassign $n nx0 ny0 nx1 ny1
        switch $side {
            left   { set gap [expr {$x0 - $nx1}]; set across [expr {$ny0 < $y1 && $y0 < $ny1}] }
            right  { set gap [expr {$nx0 - $x1}]; set across [expr {$ny0 < $y1 && $y0 < $ny1}] }
            bottom { set gap [expr {$y0 - $ny1}]; set across [expr {$nx0 < $x1 && $x0 < $nx1}] }
            top    { set gap [expr {$ny0 - $y1}]; set across [expr {$nx0 < $x1 && $x0 < $nx1}] }
        }
        if {$across && $gap >= 0 && ($reach == 0 || $gap <= $reach)} { return 1 }
    }
    return 0
}

# Does one piece of tap enclose every rectangle in targets? Flood fill over a
# grid compressed to the rectangles' own edges, from a frame outside both.
proc cacimo::inv::encloses {ring targets} {
    lassign [bbox [concat $ring $targets]] bx0 by0 bx1 by1
    set xs [list [expr {$bx0 - 1}] [expr {$bx1 + 1}]]
    set ys [list [expr {$by0 - 1}] [expr {$by1 + 1}]]
    foreach r [concat $ring $targets] {
        lassign $r x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    # Cell (i, j) spans xs(i)..xs(i+1), ys(j)..ys(j+1)
    set wall [dict create]
    for {set i 0} {$i < $nx} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < $ny} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            foreach r $ring {
                lassign $r x0 y0 x1 y1
                if {$cx > $x0 && $cx < $x1 && $cy > $y0 && $cy < $y1} {
                    dict set wall $i,$j 1
                    break
                }
            }
        }
    }
    set seen [dict create 0,0 1]
    set queue [list {0 0}]
    while {[llength $queue]} {
        set queue [lassign $queue cell]
        lassign $cell i j
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} { continue }
            if {[dict exists $seen $a,$b] || [dict exists $wall $a,$b]} { continue }
            dict set seen $a,$b 1
            lappend queue [list $a $b]
        }
    }
    foreach r $targets {
        lassign $r x0 y0 x1 y1
        set i0 [lsearch -exact -integer -sorted $xs $x0]
        set i1 [lsearch -exact -integer -sorted $xs $x1]
        set j0 [lsearch -exact -integer -sorted $ys $y0]
        set j1 [lsearch -exact -integer -sorted $ys $y1]
        for {set i $i0} {$i < $i1} {incr i} {
            for {set j $j0} {$j < $j1} {incr j} {
                if {[dict exists $seen $i,$j]} { return 0 }
            }
        }
    }
    return 1
}

# Intersections of two lists of rectangles
proc cacimo::inv::overlaps {a b} {
    set result {}
    foreach r $a {
        lassign $r x0 y0 x1 y1
        foreach s $b {
            lassign $s u0 v0 u1 v1
            set ix0 [expr {max($x0, $u0)}]
            set iy0 [expr {max($y0, $v0)}]
            set ix1 [expr {min($x1, $u1)}]
            set iy1 [expr {min($y1, $v1)}]
            if {$ix0 < $ix1 && $iy0 < $iy1} { lappend result [list $ix0 $iy0 $ix1 $iy1] }
        }
    }
    return $result
}

# Longest stretch of each side of the ring without tap contact, li, mcon and
# metal1 stacked on one another. A stack counts for the side of the ring's
# outline that it lies nearest. Magic stores a contact with the layers on both
# of its sides, so a tap contact (tap to li) under viali (li to metal1) is the
# whole stack, and plain locali and metal1 have holes there.
proc cacimo::inv::uncontacted {ring layers} {
    variable tapcontacts
    set stack [overlaps [overlaps $ring [layer_rects $layers $tapcontacts]] \
        [layer_rects $layers viali]]
    lassign [bbox $ring] bx0 by0 bx1 by1
    set spans [dict create left {} right {} bottom {} top {}]
    foreach r $stack {
        lassign $r x0 y0 x1 y1
        set distances [dict create left [expr {$x0 - $bx0}] right [expr {$bx1 - $x1}] \
            bottom [expr {$y0 - $by0}] top [expr {$by1 - $y1}]]
        set nearest [tcl::mathfunc::min {*}[dict values $distances]]
        dict for {side distance} $distances {
            if {$distance == $nearest} {
                dict lappend spans $side [expr {$side in {left right} ? [list $y0 $y1] : [list $x0 $x1]}]
            }
        }
    }
    set result [dict create]
    dict for {side list} $spans {
        lassign [expr {$side in {left right} ? [list $by0 $by1] : [list $bx0 $bx1]}] reached end
        set longest 0
        foreach span [lsort -integer -index 0 $list] {
            lassign $span a b
            set longest [expr {max($longest, $a - $reached)}]
            set reached [expr {max($reached, $b)}]
        }
        dict set result $side [expr {max($longest, $end - $reached)}]
    }
    return $result
}

# The tap piece of rings (a list of kind, piece) with the smallest outline
# that encloses every target, as {kind piece}, or {} for none
proc cacimo::inv::innermost {rings targets} {
    set best {}
    set least ""
    foreach {kind piece} $rings {
        if {![encloses $piece $targets]} { continue }
        lassign [bbox $piece] x0 y0 x1 y1
        set area [expr {($x1 - $x0) * ($y1 - $y0)}]
        if {$least eq "" || $area < $least} {
            set least $area
            set best [list $kind $piece]
        }
    }
    return $best
}

# The well line of a cell with a deep n-well: the p-tap ring (inner) on a
# deep n-well that reaches under all of it, and the n-tap ring (outer) around
# it, closed, contacted and on the supply
proc cacimo::inv::well {layers ports kind inner outer netat} {
    variable contactgap
    variable deepwell
    if {![dict exists $layers dnwell]} {
        return [list well 0 "no deep n-well under the p-tap ring"]
    }
    if {$kind ne "p"} {
        return [list well 0 "no p-tap ring around the devices over the deep n-well"]
    }
    set box [bbox $inner]
    lassign $box x0 y0 x1 y1
    set covered 0
    foreach r [overlaps [dict get $layers dnwell] [list $box]] {
        lassign $r u0 v0 u1 v1
        incr covered [expr {($u1 - $u0) * ($v1 - $v0)}]
    }
    if {$covered < ($x1 - $x0) * ($y1 - $y0)} {
        return [list well 0 "the deep n-well does not reach under the whole p-tap ring"]
    }
    if {![llength $outer]} {
        return [list well 0 "open: no n-tap ring encloses the p-tap ring"]
    }
    set bare {}
    dict for {side length} [uncontacted $outer $layers] {
        if {$length > $contactgap} { lappend bare "[um $length] um of its $side side" }
    }
    if {[llength $bare]} {
        return [list well 0 "not contacted: [join $bare { and }] without a tap contact up to metal1, where [um $contactgap] um is allowed"]
    }
    set tap ""
    foreach layer {nsubdiff mvnsubdiff} {
        foreach r [layer_rects $layers $layer] {
            if {$r in $outer} {
                set tap [list $layer {*}$r]
                break
            }
        }
        if {$tap ne ""} { break }
    }
    if {![llength $netat] || $tap eq ""} {
        return [list well 0 "cannot name the net of the n-tap ring"]
    }
    set net [{*}$netat {*}$tap]
    if {$net ni $ports} {
        return [list well 0 "not tied: the n-tap ring's net $net reaches no port label"]
    }
    if {$net ne $deepwell} {
        return [list well 0 "not tied: n-tap ring on $net, not $deepwell"]
    }
    list well 1 "n-tap ring around the p-tap ring, closed, tied to $net"
}

# Check one cell. Returns a list of {invariant ok detail}.
#   expect: "array" when the cell must hold a matched array
#   ring: the net that the guard ring and every dummy terminal must carry
#   netat: a command that, given a layer and a rectangle of it, returns the
#     name of its net; it names the net of an n-tap ring around a deep n-well
proc cacimo::inv::check {magtext exttext expect ring {netat {}}} {
    variable taps
    variable contactgap
    variable sidebyside
    set mag [read_mag $magtext]
    set ext [read_ext $exttext]
    set ports [dict get $ext ports]
    set devices [devices $mag $ext]
    if {[llength $devices] == 0} {
        error "holds no device"
    }
    set units [units $mag $devices]
    set matched {}
    set unmatched {}
    set ended {}
    foreach s [arrays $devices $ports] {
        if {[dict size [dict get $s groups]] >= 2} {
            lappend matched $s
        } elseif {[two_ended $s $devices $units]} {
            lappend ended [llength $matched]
            lappend matched [by_ends $s $devices]
        } else {
            lappend unmatched $s
        }
    }
    set described [lmap s $matched {describe $s $devices $units}]
    set results {}

    # Centroids
    if {[llength $matched] == 0} {
        set ok [expr {$expect ne "array"}]
        lappend results [list centroid $ok "no matched array[expr {$ok ? {} : {, where one is expected}}]"]
    } else {
        set worst 0.0
        set where ""
        for {set k 0} {$k < [llength $matched]} {incr k} {
            set s [lindex $matched $k]
            if {$k in $ended} {
                lassign [ends_offset $s $devices] offset names
                set names "ends $names"
            } else {
                set offset [centroid_offset [dict get $s groups]]
                set names "groups [join [lmap key [dict keys [dict get $s groups]] {join [lindex $key 1] -}] /]"
            }
            if {$offset > $worst} {
                set worst $offset
                set where $names
            }
        }
        if {$worst > 0} {
            lappend results [list centroid 0 "$where are [format %.3f $worst] nm apart"]
        } else {
            lappend results [list centroid 1 "[llength $matched] arrays, centroids agree"]
        }
    }

    # Every unit with a dummy device must be a dummy of some array
    set faults [dict create]
    set dummies [dict create]
    foreach unit $units {
        set indices [dict get $unit devices]
        set idle [lmap i $indices {expr {[idle [lindex $devices $i]] ? $i : [continue]}}]
        if {[llength $idle] == 0} { continue }
        if {[llength $idle] < [llength $indices]} {
            dict lappend faults "in a unit with active gates" $unit
            continue
        }
        set why ""
        foreach i $idle {
            set why [untied [lindex $devices $i] $ring]
            if {$why ne ""} { break }
        }
        if {$why eq "" && [llength $described] == 0} {
            set why "in no matched array"
        } elseif {$why eq ""} {
            set misfits {}
            for {set k 0} {$k < [llength $described]} {incr k} {
                lappend misfits [misfit $unit [lindex $described $k] $devices]
                if {[lindex $misfits end] eq ""} {
                    dict lappend dummies $k $unit
                }
            }
            if {"" in $misfits} { continue }

            # Name what is wrong for the array nearest to it
            set boxes [lmap array $described {dict get $array box}]
            set why [lindex $misfits [nearest [dict get $unit box] $boxes]]
        }
        dict lappend faults $why $unit
    }

    # Dummies
    if {[llength $matched] == 0 && $expect eq "array"} {
        lappend results [list dummies 0 "no matched array"]
    } else {
        set problems {}
        for {set k 0} {$k < [llength $described]} {incr k} {
            set array [lindex $described $k]
            set own [expr {[dict exists $dummies $k] ? [dict get $dummies $k] : {}}]
            set missing [missing_sides $array $own]
            if {[llength $missing]} {
                lappend problems "[dict get $array name] has no dummy of its own unit on the [join $missing {, }]"
            }
        }
        dict for {why list} $faults {
            if {[llength $list] == 1} {
                lappend problems "dummy at [position [dict get [lindex $list 0] box]]: $why"
            } else {
                lappend problems "[llength $list] dummies, the first at [position [dict get [lindex $list 0] box]]: $why"
            }
        }

        # The single device of a single cell is the only other one
        set spare [expr {$expect eq "single" ? 1 : 0}]
        foreach s [lrange $unmatched $spare end] {
            set d [lindex $devices [lindex [dict get $s devices] 0]]
            lappend problems "[dict get $d model] at [position [bbox [dict get $d rects]]]:\
                ends on [join [lsort -unique [dict get $d ends]] { and }], in no matched array"
        }
        if {[llength $problems]} {
            lappend results [list dummies 0 [join $problems {; }]]
        } elseif {[llength $matched] == 0} {
            lappend results [list dummies 1 "no matched array"]
        } else {
            lappend results [list dummies 1 "dummies of the unit on every side of [llength $matched] arrays"]
        }
    }

    # Guard ring: the innermost tap ring around every device
    set layers [dict get $mag layers]
    set taprects {}
    set rings {}
    foreach kind {p n} {
        set rects [layer_rects $layers [lmap t $taps {expr {[string match *nsub* $t] == ($kind eq "n") ? $t : [continue]}}]]
        lappend taprects {*}$rects
        foreach piece [pieces $rects] { lappend rings $kind $piece }
    }
    set targets {}
    foreach d $devices { lappend targets {*}[dict get $d rects] }
    lassign [innermost $rings $targets] tapkind enclosing
    if {[llength $taprects] == 0} {
        lappend results [list ring 0 "no guard ring"]
    } elseif {[llength $enclosing] == 0} {
        lappend results [list ring 0 "open: no tap ring encloses every device"]
    } else {
        set bare {}
        dict for {side length} [uncontacted $enclosing [dict get $mag layers]] {
            if {$length > $contactgap} { lappend bare "[um $length] um of its $side side" }
        }
        set bodies [lsort -unique [lmap d $devices {dict get $d body}]]
        if {[llength $bare]} {
            lappend results [list ring 0 "not contacted: [join $bare { and }] without a tap contact up to metal1, where [um $contactgap] um is allowed"]
        } elseif {[llength $bodies] != 1} {
            lappend results [list ring 0 "not tied: the devices sit on [llength $bodies] body nets"]
        } elseif {[lindex $bodies 0] ni $ports} {
            lappend results [list ring 0 "not tied: its net [lindex $bodies 0] reaches no port label"]
        } elseif {[lindex $bodies 0] ne $ring} {
            lappend results [list ring 0 "not tied: $tapkind-tap ring on [lindex $bodies 0], not $ring"]
        } else {
            lappend results [list ring 1 "closed, tied to [lindex $bodies 0]"]
        }
    }

    # Deep n-well: the p-tap ring stands in a p-well of its own, and an n-tap
    # ring on the n-well over the deep n-well's edge stands around it
    set outer {}
    if {$tapkind eq "p"} {
        set ntaps [concat {*}[lmap {kind piece} $rings {expr {$kind eq "n" ? [list n $piece] : [continue]}}]]
        lassign [innermost $ntaps $enclosing] -> outer
    }
    if {[dict exists $layers dnwell] || [llength $outer]} {
        lappend results [well $layers $ports $tapkind $enclosing $outer $netat]
    }

    # Interdigitation, for arrays of transistors on more than one gate net
    set pairs {}
    for {set k 0} {$k < [llength $matched]} {incr k} {
        set s [lindex $matched $k]
        set first [lindex $devices [lindex [dict get $s devices] 0]]
        set controls [lsort -unique [lmap i [dict get $s devices] {dict get [lindex $devices $i] control}]]
        if {[dict get $first kind] eq "mos" && [llength $controls] > 1} {
            lappend pairs [list [lindex $described $k] [dict get $s owners]]
        }
    }
    if {[llength $pairs]} {
        set problems {}
        foreach pair $pairs {
            lassign $pair array owners
            lassign [longest_run $array $owners] length key row
            if {$length > $sidebyside} {
                lappend problems "[dict get $array name] has $length units of [lindex $key 1]\
                    side by side in its row at y = [um [expr {$row / 2.0}]] um, where $sidebyside are allowed"
            }
        }
        if {[llength $problems]} {
            lappend results [list interdigitated 0 [join $problems {; }]]
        } else {
            lappend results [list interdigitated 1 "[llength $pairs] arrays with gates of their own,\
                at most $sidebyside units of a device side by side"]
        }
    }
    return $results
}
