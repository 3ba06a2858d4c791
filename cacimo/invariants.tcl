# Layout invariants read from a flat .mag and its .ext: common centroid,
# dummies on every side of each matched array, and a closed, contacted and
# tied guard ring.
# Every coordinate is in Magic's internal unit of the file (5 nm here).

namespace eval cacimo::inv {
    # Layers the check understands; a device on any other gate or body layer
    # cannot be classified and fails the cell.
    variable gates {nmos nmoslvt pmoslvt nnmos}
    variable bodies {ppolyres}
    variable otherdevices {pmos pmoshvt pmosmvt scnmos scpmos mvnmos mvpmos npolyres
        xpolyres varactor mvvaractor ndiode pdiode nndiode mvndiode mvpdiode
        ndiodelvt pdiodelvt pdiodehvt mimcap mimcap2 pnp npn}
    variable taps {psubdiff psubdiffcont nsubdiff nsubdiffcont mvpsubdiff
        mvpsubdiffcont mvnsubdiff mvnsubdiffcont}
    variable tapcontacts {psubdiffcont nsubdiffcont mvpsubdiffcont mvnsubdiffcont}
    variable mosfets {nfet_01v8 nfet_01v8_lvt nfet_03v3_nvt pfet_01v8_lvt}
    variable grid 5
    variable reach 1000

    # Longest stretch of a ring side without a contact up to metal1 (2 um)
    variable contactgap 400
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
            lappend devices [dict create class $class model $model x $x y $y \
                nets [lmap n $nets {string trim $n \"}]]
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
# dicts (kind mos or res, model, nets, rects), or errors naming what is left.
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
        lassign $nets body control first second
        lappend result [dict create kind $kind model $model body $body control $control \
            ends [list $first $second] rects [lindex $found $match 1]]
    }
    if {[llength $used] != [llength $found]} {
        error "cannot classify [expr {[llength $found] - [llength $used]}] gate or body pieces that extract as no device"
    }
    return $result
}

# Split devices into dummies (both ends on one net) and matched arrays:
# transistors grouped by drain, resistors by their pair of end nets, and
# groups of one model joined when they share a source, gate or end net.
proc cacimo::inv::arrays {devices ports} {
    set dummies {}
    set active {}
    set count [dict create]
    foreach d $devices {
        lassign [dict get $d ends] a b
        if {$a eq $b} {
            dict set d tied [expr {$a in $ports && ([dict get $d kind] eq "res" || [dict get $d control] in $ports)}]
            lappend dummies $d
        } else {
            lappend active $d
            if {[dict get $d kind] eq "mos"} {
                dict incr count $a
                dict incr count $b
            }
        }
    }

    # The source is the end net that more transistors share
    set groups [dict create]
    foreach d $active {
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
            set links [lsort [dict get $d ends]]
            set key [list [dict get $d model] $links]
        }
        dict lappend groups $key [dict create links $links rects [dict get $d rects]]
    }

    # Join groups that share a link net
    set sets {}
    foreach key [dict keys $groups] {
        set links {}
        foreach member [dict get $groups $key] { lappend links {*}[dict get $member links] }
        set joined [list $key]
        set keep {}
        foreach s $sets {
            lassign $s keys netlist
            if {[lindex $keys 0 0] eq [lindex $key 0] && [shares $netlist $links]} {
                lappend joined {*}$keys
                lappend links {*}$netlist
            } else {
                lappend keep $s
            }
        }
        set sets [lappend keep [list $joined [lsort -unique $links]]]
    }

    set result {}
    foreach s $sets {
        set members [dict create]
        foreach key [lsort [lindex $s 0]] {
            set rects {}
            foreach member [dict get $groups $key] { lappend rects [dict get $member rects] }
            dict set members $key $rects
        }
        lappend result $members
    }
    list $result $dummies
}

# Do two lists of nets have a net in common?
proc cacimo::inv::shares {a b} {
    foreach net $a { if {$net in $b} { return 1 } }
    return 0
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

# Sides on which some gate of the array has neither another active gate nor a
# tied dummy beyond it. A gate with another active gate beyond it is inside.
proc cacimo::inv::missing_sides {members dummies model} {
    variable reach
    set gates {}
    dict for {key pieces} $members {
        foreach piece $pieces { lappend gates [bbox $piece] }
    }
    set near {}
    foreach d $dummies {
        if {[dict get $d model] eq $model && [dict get $d tied]} {
            lappend near [bbox [dict get $d rects]]
        }
    }
    set missing {}
    foreach side {left right bottom top} {
        foreach g $gates {
            if {[beside $g $gates $side 0]} { continue }
            if {![beside $g $near $side $reach]} {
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

proc cacimo::inv::layer_rects {layers names} {
    set rects {}
    foreach name $names {
        if {[dict exists $layers $name]} { lappend rects {*}[dict get $layers $name] }
    }
    return $rects
}

proc cacimo::inv::um {value} {
    variable grid
    format %.3f [expr {$value * $grid / 1000.0}]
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

# Check one cell. Returns a list of {invariant ok detail}.
#   expect: "array" when the cell must hold a matched array
#   ring: the net that the guard ring must carry
proc cacimo::inv::check {magtext exttext expect ring} {
    variable taps
    variable contactgap
    set mag [read_mag $magtext]
    set ext [read_ext $exttext]
    set ports [dict get $ext ports]
    set devices [devices $mag $ext]
    if {[llength $devices] == 0} {
        error "holds no device"
    }
    lassign [arrays $devices $ports] sets dummies
    set matched [lmap s $sets {expr {[dict size $s] >= 2 ? $s : [continue]}}]
    set results {}

    # Centroids
    if {[llength $matched] == 0} {
        set ok [expr {$expect ne "array"}]
        lappend results [list centroid $ok "no matched array[expr {$ok ? {} : {, where one is expected}}]"]
        lappend results [list dummies $ok "no matched array"]
    } else {
        set worst 0.0
        set where ""
        foreach s $matched {
            set offset [centroid_offset $s]
            if {$offset > $worst} {
                set worst $offset
                set where [lmap key [dict keys $s] {join [lindex $key 1] -}]
            }
        }
        if {$worst > 0} {
            lappend results [list centroid 0 "groups [join $where /] are [format %.3f $worst] nm apart"]
        } else {
            lappend results [list centroid 1 "[llength $matched] arrays, centroids agree"]
        }

        # Dummies
        set gaps {}
        foreach s $matched {
            set model [lindex [dict keys $s] 0 0]
            set missing [missing_sides $s $dummies $model]
            if {[llength $missing]} {
                lappend gaps "[join [lmap key [dict keys $s] {join [lindex $key 1] -}] /] has no tied dummy on the [join $missing {, }]"
            }
        }
        if {[llength $gaps]} {
            lappend results [list dummies 0 [join $gaps {; }]]
        } else {
            lappend results [list dummies 1 "tied dummies on every side of [llength $matched] arrays"]
        }
    }

    # Guard ring
    set tapkind ""
    set taprects {}
    foreach layer $taps {
        if {[dict exists [dict get $mag layers] $layer]} {
            lappend taprects {*}[dict get [dict get $mag layers] $layer]
            set tapkind [expr {[string match *nsub* $layer] ? "n" : "p"}]
        }
    }
    set targets {}
    foreach d $devices { lappend targets {*}[dict get $d rects] }
    set enclosing {}
    foreach piece [pieces $taprects] {
        if {[encloses $piece $targets]} { set enclosing $piece; break }
    }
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
    return $results
}
