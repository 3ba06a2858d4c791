# Arrays of unit transistors, wired to tracks and spines
#
# A unit is one island of diffusion with `fingers` gates, whose strips alternate
# source and drain. Every row has its own metal2 tracks on one side of the
# diffusion, one for each net, and a poly bar on the other that ties the gates.
# Tracks and gate bars reach metal3 spines beside the array, which carry the
# ports.

namespace eval cacimo {
    variable strip 290
    variable track_height 290
    variable track_pitch 440
    variable spine_width 400
    variable spine_pitch 700
    variable ring_width 290
    variable margin 600
    variable bar_gap 150
    variable bar_height 350
}

# Layer names of one device type
proc cacimo::layers {device} {
    set model [device $device]
    dict create diff [dict get $model diff] gate [dict get $model gate] \
        contact [dict get $model contact] tap [dict get $model tap] \
        tapcontact [dict get $model tapcontact] well [dict get $model well]
}

# A contacted strip of diffusion from y0 to y1 at x, up to metal1
proc cacimo::strip_contact {layers x y0 y1} {
    variable strip
    set inset [expr {($strip - [rule licon.size]) / 2}]
    set cy0 [expr {$y0 + [rule licon.diff.enc1]}]
    set cy1 [expr {$y1 - [rule licon.diff.enc1]}]
    rect [dict get $layers contact] [expr {$x + $inset}] $cy0 [expr {$x + $strip - $inset}] $cy1
    rect li [expr {$x + $inset}] [expr {$cy0 - [rule li.licon.enc1]}] \
        [expr {$x + $strip - $inset}] [expr {$cy1 + [rule li.licon.enc1]}]
    rect mcon [expr {$x + $inset}] $cy0 [expr {$x + $strip - $inset}] $cy1
    list $cy0 $cy1
}

# A poly bar from x0 to x1 with its contact, li and metal1 along its length
proc cacimo::gate_bar {x0 y0 x1} {
    variable bar_height
    set y1 [expr {$y0 + $bar_height}]
    set yc [expr {($y0 + $y1) / 2}]
    set half [expr {[rule licon.size] / 2}]
    rect poly $x0 $y0 $x1 $y1
    set cx0 [expr {$x0 + [rule licon.poly.enc1]}]
    set cx1 [expr {$x1 - [rule licon.poly.enc1]}]
    rect pc $cx0 [expr {$yc - $half}] $cx1 [expr {$yc + $half}]
    rect li $x0 [expr {$yc - $half}] $x1 [expr {$yc + $half}]
    rect mcon $cx0 [expr {$yc - $half}] $cx1 [expr {$yc + $half}]
    set m1 [expr {$half + [rule met1.mcon.enc1]}]
    set edge [expr {[rule licon.poly.enc1] - [rule met1.mcon.enc1]}]
    rect m1 [expr {$x0 + $edge}] [expr {$yc - $m1}] [expr {$x1 - $edge}] [expr {$yc + $m1}]
    dict create x0 [expr {$x0 + $edge}] x1 [expr {$x1 - $edge}] y0 [expr {$yc - $m1}] y1 [expr {$yc + $m1}] yc $yc
}

# Via1 centred at (x, y)
proc cacimo::via1 {x y} {
    rect via1 [expr {$x - 130}] [expr {$y - 130}] [expr {$x + 130}] [expr {$y + 130}]
}

# Via2 centred at (x, y)
proc cacimo::via2 {x y} {
    rect via2 [expr {$x - 140}] [expr {$y - 140}] [expr {$x + 140}] [expr {$y + 140}]
}

# Draw an array of unit islands.
#   device, l, fingers, dummies: as in the dict (lengths in nm)
#   rows: list of strings of letters, top row first
#   widths: letter -> unit width in nm (the first letter is the reference)
#   drains, gates, sources: letter -> net, or one net that every letter shares
#   ring: net
#   outlinevar: a variable of the caller that takes the ring's outline
# Dummy units (a frame `dummies` wide) have every terminal on the ring net.
# Returns net -> {layer x0 y0 x1 y1} of the metal that carries each port.
#
# Two devices see the same wiring when every row holds as many units of each
# and the active rows are even in number. Their tracks take turns nearest the
# units from row to row, and the spines of each device's own nets stand beside
# the array on its own side, with the shared source and gate spines repeated on
# both sides.
#
# Devices with gates of their own get a poly bar on each unit, and gate tracks
# beyond the bars, to which each bar rises on metal1.
proc cacimo::draw_array {device l fingers dummies rows widths drains gates sources ring {outlinevar ""}} {
    variable strip
    variable track_height
    variable track_pitch
    variable spine_width
    variable spine_pitch
    variable ring_width
    variable margin
    variable bar_gap
    variable bar_height

    set layers [layers $device]
    set pitch [expr {$l + $strip}]
    set gap [rule [expr {[string match *03v3* $device] ? "mvdiff.space" : "diff.space"}]]
    set unitwidth [expr {$fingers * $pitch + $strip}]
    set unitpitch [expr {$unitwidth + $gap}]
    set columns [expr {[string length [lindex $rows 0]] + 2 * $dummies}]
    set letters [dict keys $widths]
    set reference [dict get $widths [lindex $letters 0]]
    set tallest [tcl::mathfunc::max {*}[dict values $widths]]
    foreach role {drains gates sources} {
        if {[llength [set $role]] == 1} {
            set net [set $role]
            set $role [dict create]
            foreach letter $letters { dict set $role $letter $net }
        }
    }
    set drainnets [lsort -unique [dict values $drains]]
    set sourcenets [lsort -unique [dict values $sources]]
    set gatenets [lsort -unique [dict values $gates]]
    set split [expr {[llength $gatenets] > 1}]

    # Pattern rows inside a frame of dummy units; "" is a dummy row
    set allrows {}
    set frame [string repeat . $dummies]
    for {set i 0} {$i < $dummies} {incr i} { lappend allrows "" }
    foreach row [lreverse $rows] { lappend allrows $frame$row$frame }
    for {set i 0} {$i < $dummies} {incr i} { lappend allrows "" }

    # Devices alternate right and left; from the array outwards, a side holds
    # its devices' drain spines, then their source and gate spines
    set x0 0
    set rowright [expr {$x0 + ($columns - 1) * $unitpitch + $unitwidth}]
    set sides [dict create right {} left {}]
    set i 0
    foreach letter $letters {
        dict lappend sides [expr {$i % 2 ? "left" : "right"}] $letter
        incr i
    }
    set spinexs [dict create]
    set spineys [dict create]
    set left $x0
    set right $rowright
    foreach side {right left} {
        if {![llength [dict get $sides $side]]} {
            continue
        }
        if {$side eq "right"} {
            set first [expr {$rowright + $margin + $spine_width / 2}]
            set step $spine_pitch
        } else {
            set first [expr {$x0 - $margin - $spine_width / 2}]
            set step [expr {-$spine_pitch}]
        }
        set nets {}
        foreach role {drains sources gates} {
            foreach letter [dict get $sides $side] {
                set net [dict get [set $role] $letter]
                if {$net ni $nets} { lappend nets $net }
            }
        }
        set i 0
        foreach net $nets {
            set sx [expr {$first + $i * $step}]
            dict lappend spinexs $net $sx
            dict set spineys $net {}
            set left [expr {min($left, $sx - $spine_width / 2)}]
            set right [expr {max($right, $sx + $spine_width / 2)}]
            incr i
        }
    }
    set ringx0 [expr {$left - $margin - $ring_width}]
    set ringx1 [expr {$right + $margin + $ring_width}]
    set ringmid0 [expr {$ringx0 + $ring_width / 2}]
    set ringmid1 [expr {$ringx1 - $ring_width / 2}]

    set trackspan [expr {([llength $sourcenets] + [llength $drainnets] - 1) * $track_pitch + $track_height}]
    set gatespan [expr {$split ? [llength $gatenets] * $track_pitch : 0}]
    set rowheight [expr {$trackspan + 300 + $tallest + $bar_gap + $bar_height + $gatespan}]
    set lower [expr {[llength $allrows] / 2}]

    # Rows facing the same way sit one band apart, while the two middle rows
    # face each other across both track sets; pad the shorter of the two steps
    # so that every row, the dummy rows included, lies on one pitch.
    set facing [expr {$trackspan + 300 - $bar_height - $bar_gap - $gatespan}]
    set diffys {}
    set bands {}
    set y $margin
    set turn 0
    set index 0
    foreach row $allrows {
        if {$index > 0} {
            incr y [expr {$index == $lower ? max(0, -$facing) : max(0, $facing)}]
        }
        if {$row eq ""} {
            set row [string repeat . $columns]
        }
        set active [expr {[string trim $row .] ne ""}]

        # The lower half is drawn upside down, tracks above the units. Turned
        # half a turn, an ABBA/BAAB array is then itself with the drains swapped,
        # so each drain has the surroundings of the other.
        set flip [expr {$index < $lower}]
        if {$flip} {
            set bary0 [expr {$y + $gatespan}]
            set axis [expr {$bary0 + $bar_height + $bar_gap + $tallest / 2}]
            set outer [expr {$y + $rowheight}]
            set inward -1
        } else {
            set axis [expr {$y + $trackspan + 300 + $tallest / 2}]
            set bary0 [expr {$axis + $tallest / 2 + $bar_gap}]
            set outer $y
            set inward 1
        }
        lappend diffys [expr {$axis - $tallest / 2}] [expr {$axis + $tallest / 2}]
        if {!$active} {
            lappend bands [expr {$outer + $inward * $trackspan / 2}]
        }

        # Tracks from the outer edge: the sources, then the drains, with the
        # devices turned by one per active row. Gate tracks follow the same
        # turn outwards from the bars.
        set order [concat [lrange $letters $turn end] [lrange $letters 0 [expr {$turn - 1}]]]
        set tracknets {}
        set gatetracknets {}
        foreach role {sources drains gates} {
            foreach letter $order {
                set net [dict get [set $role] $letter]
                if {$role eq "gates"} {
                    lappend gatetracknets $net
                } elseif {$net ni $tracknets} {
                    lappend tracknets $net
                }
            }
        }
        if {$active} {
            set turn [expr {($turn + 1) % [llength $letters]}]
        }

        # Each unit: its island, gates, contacted strips and their nets
        set strips {}
        for {set c 0} {$c < $columns} {incr c} {
            set letter [string index $row $c]
            set h [expr {$letter eq "." ? $reference : [dict get $widths $letter]}]
            set ux [expr {$x0 + $c * $unitpitch}]
            rect [dict get $layers diff] $ux [expr {$axis - $h / 2}] [expr {$ux + $unitwidth}] [expr {$axis + $h / 2}]
            for {set j 0} {$j < $fingers} {incr j} {
                set gx [expr {$ux + $j * $pitch + $strip}]
                rect [dict get $layers gate] $gx [expr {$axis - $h / 2}] [expr {$gx + $l}] [expr {$axis + $h / 2}]
                if {$flip} {
                    rect poly $gx [expr {$axis + $h / 2}] [expr {$gx + $l}] [expr {$axis + $h / 2 + [rule poly.endcap]}]
                    rect poly $gx [expr {$bary0 + $bar_height}] [expr {$gx + $l}] [expr {$axis - $h / 2}]
                } else {
                    rect poly $gx [expr {$axis - $h / 2 - [rule poly.endcap]}] [expr {$gx + $l}] [expr {$axis - $h / 2}]
                    rect poly $gx [expr {$axis + $h / 2}] [expr {$gx + $l}] $bary0
                }
            }
            for {set k 0} {$k <= $fingers} {incr k} {
                set sx [expr {$ux + $k * $pitch}]
                lassign [strip_contact $layers $sx [expr {$axis - $h / 2}] [expr {$axis + $h / 2}]] cy0 cy1
                if {$letter eq "."} {
                    set net $ring
                } elseif {$k % 2} {
                    set net [dict get $drains $letter]
                } else {
                    set net [dict get $sources $letter]
                }
                lappend strips [list $sx $cy0 $cy1 $net]
            }
        }

        # Tracks, from the array's far edge to each spine of their net
        set trackys [dict create]
        if {$active} {
            set places {}
            set i 0
            foreach net $tracknets {
                lappend places $net [expr {$outer + $inward * ($i * $track_pitch + $track_height / 2)}]
                incr i
            }
            if {$split} {
                set barside [expr {$flip ? $bary0 : $bary0 + $bar_height}]
                set i 1
                foreach net $gatetracknets {
                    lappend places $net [expr {$barside + $inward * ($i * $track_pitch - $track_height / 2)}]
                    incr i
                }
            }
            foreach {net ty} $places {
                dict set trackys $net $ty
                set xs [dict get $spinexs $net]
                set tx0 [expr {min($x0 - 60, [tcl::mathfunc::min {*}$xs] - $spine_width / 2)}]
                set tx1 [expr {max($rowright + 60, [tcl::mathfunc::max {*}$xs] + $spine_width / 2)}]
                rect m2 $tx0 [expr {$ty - $track_height / 2}] $tx1 [expr {$ty + $track_height / 2}]
                foreach sx $xs {
                    via2 $sx $ty
                }
                dict lappend spineys $net $ty
            }
        }

        # Gate bars: one over the active units, or over each of them where the
        # devices have gates of their own, and one over each run of dummies
        set bars {}
        set start 0
        for {set c 1} {$c <= $columns} {incr c} {
            set here [expr {[string index $row $start] eq "."}]
            if {$c == $columns || [expr {[string index $row $c] eq "."}] != $here || ($split && !$here)} {
                set bx0 [expr {$x0 + $start * $unitpitch}]
                set bx1 [expr {$x0 + ($c - 1) * $unitpitch + $unitwidth}]
                lappend bars [list $here [gate_bar $bx0 $bary0 $bx1] [string index $row $start]]
                set start $c
            }
        }

        # Strips to their track, or into a dummy bar
        set enclosure [rule met1.mcon.enc1]
        foreach s $strips {
            lassign $s sx cy0 cy1 net
            if {$net eq $ring} {
                set end [expr {$bary0 + $bar_height / 2}]
                rect m1 $sx [expr {min($cy0 - $enclosure, $end)}] [expr {$sx + $strip}] [expr {max($cy1 + $enclosure, $end)}]
            } else {
                set ty [dict get $trackys $net]
                rect m1 $sx [expr {min($cy0 - $enclosure, $ty - 160)}] [expr {$sx + $strip}] [expr {max($cy1 + $enclosure, $ty + 160)}]
                via1 [expr {$sx + $strip / 2}] $ty
            }
        }

        # Dummy bars reach the ring on each side they touch. A unit's own bar
        # rises on metal1 from its middle to its gate track, and a shared bar
        # climbs to metal2 at each end that faces a gate spine.
        foreach b $bars {
            lassign $b dummy bar letter
            if {$dummy} {
                if {[dict get $bar x0] < $x0 + $unitwidth} {
                    rect m1 $ringmid0 [dict get $bar y0] [dict get $bar x0] [dict get $bar y1]
                }
                if {[dict get $bar x1] > $rowright - $unitwidth} {
                    rect m1 [dict get $bar x1] [dict get $bar y0] $ringmid1 [dict get $bar y1]
                }
                continue
            }
            if {$split} {
                set ty [dict get $trackys [dict get $gates $letter]]
                # The middle of the unit, down to the 5 nm grid
                set gx [expr {([dict get $bar x0] + [dict get $bar x1]) / 10 * 5}]
                rect m1 [expr {$gx - $strip / 2}] [expr {min([dict get $bar y0], $ty - 160)}] \
                    [expr {$gx + $strip / 2}] [expr {max([dict get $bar y1], $ty + 160)}]
                via1 $gx $ty
                continue
            }
            set gate [dict get $gates $letter]
            set vy [dict get $bar yc]
            foreach gx [dict get $spinexs $gate] {
                if {$gx > $rowright} {
                    set vx [expr {[dict get $bar x1] - 30 - 130}]
                    rect m2 [expr {$vx - 130 - 60}] [expr {$vy - 145}] [expr {$gx + $spine_width / 2}] [expr {$vy + 145}]
                } else {
                    set vx [expr {[dict get $bar x0] + 30 + 130}]
                    rect m2 [expr {$gx - $spine_width / 2}] [expr {$vy - 145}] [expr {$vx + 130 + 60}] [expr {$vy + 145}]
                }
                via1 $vx $vy
                via2 $gx $vy
            }
            dict lappend spineys $gate $vy
        }
        set y [expr {$y + $rowheight + 200}]
        incr index
    }

    # The spines of one role share one span, so that each is as long as the others
    set spans [dict create]
    foreach nets [list $drainnets $sourcenets $gatenets] {
        set ys {}
        foreach net $nets {
            lappend ys {*}[dict get $spineys $net]
        }
        foreach net $nets {
            dict set spans $net $ys
        }
    }

    # Spines on metal3
    set portrects [dict create]
    dict for {net xs} $spinexs {
        set ys [dict get $spans $net]
        set sy0 [expr {[tcl::mathfunc::min {*}$ys] - 140 - 60}]
        set sy1 [expr {[tcl::mathfunc::max {*}$ys] + 140 + 60}]

        # A spine with one via is stretched to the metal3 minimum area
        set short [expr {[rule met3.area] / $spine_width + 5 - ($sy1 - $sy0)}]
        if {$short > 0} {
            set sy0 [expr {$sy0 - ($short + 9) / 10 * 5}]
            set sy1 [expr {$sy1 + ($short + 9) / 10 * 5}]
        }
        foreach sx $xs {
            set r [list [expr {$sx - $spine_width / 2}] $sy0 [expr {$sx + $spine_width / 2}] $sy1]
            rect m3 {*}$r
            if {![dict exists $portrects $net]} {
                dict set portrects $net [list m3 {*}$r]
            }
        }
    }

    # Guard ring around everything
    set ringy0 [expr {-$ring_width}]
    set ringy1 [expr {$y - 200 + $margin + $ring_width}]
    dict set portrects $ring [list m1 {*}[guard_ring $layers $ringx0 $ringy0 $ringx1 $ringy1]]
    if {$outlinevar ne ""} {
        upvar 1 $outlinevar outline
        set outline [list $ringx0 $ringy0 $ringx1 $ringy1]
    }

    # Where the ring leaves units beyond the latch-up reach of a tap, each
    # dummy row gets a tap strip in its empty track band, tied to the ring
    # on metal1. The reach is taken along x and y, as Magic grows it, so a
    # point of diffusion is out of reach only when it lies beyond the reach
    # of both sides in x and of both sides in y.
    set reach [rule tap.reach]
    set far 0
    foreach {dy0 dy1} $diffys {
        if {max($x0, $ringx0 + $reach) < min($rowright, $ringx1 - $reach)
                && max($dy0, $ringy0 + $reach) < min($dy1, $ringy1 - $reach)} {
            set far 1
        }
    }

    # A single row has no dummy row to hold a strip
    if {$far && ![llength $bands]} {
        return -code error -errorcode {CACIMO REACH} \
            "diffusion beyond the [expr {$reach / 1000}] um latch-up reach of the ring, and no dummy row for a tap strip"
    }
    if {$far} {
        foreach band $bands {
            tap_strip $layers $x0 $rowright $band $ringmid0 $ringmid1
        }
    }
    return $portrects
}

# A contacted strip of tap centred on y, with metal1 from x0 to x1 over it
proc cacimo::tap_strip {layers tx0 tx1 y x0 x1} {
    variable ring_width
    set half [expr {$ring_width / 2}]
    set cut [expr {[rule licon.size] / 2}]
    set along [rule licon.tap.enc1]
    rect [dict get $layers tap] $tx0 [expr {$y - $half}] $tx1 [expr {$y + $half}]
    rect [dict get $layers tapcontact] [expr {$tx0 + $along}] [expr {$y - $cut}] [expr {$tx1 - $along}] [expr {$y + $cut}]
    rect mcon [expr {$tx0 + $along}] [expr {$y - $cut}] [expr {$tx1 - $along}] [expr {$y + $cut}]
    rect li [expr {$tx0 + $along - [rule li.licon.enc1]}] [expr {$y - $cut}] \
        [expr {$tx1 - $along + [rule li.licon.enc1]}] [expr {$y + $cut}]
    rect m1 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# A closed tap ring contacted up to metal1; returns its bottom side for a label.
proc cacimo::guard_ring {layers x0 y0 x1 y1} {
    variable ring_width
    set w $ring_width
    set inset [expr {($w - [rule licon.size]) / 2}]
    set tap [dict get $layers tap]
    set cut [dict get $layers tapcontact]

    rect $tap $x0 $y0 $x1 [expr {$y0 + $w}]
    rect $tap $x0 [expr {$y1 - $w}] $x1 $y1
    rect $tap $x0 $y0 [expr {$x0 + $w}] $y1
    rect $tap [expr {$x1 - $w}] $y0 $x1 $y1

    # Contacts on each side stop short of the corners, clear of their neighbours
    set along [expr {$w - $inset + [rule licon.tap.enc1]}]
    set across [expr {$w + 200}]
    foreach {cx0 cy0 cx1 cy1} [list \
        [expr {$x0 + $along}] [expr {$y0 + $inset}] [expr {$x1 - $along}] [expr {$y0 + $w - $inset}] \
        [expr {$x0 + $along}] [expr {$y1 - $w + $inset}] [expr {$x1 - $along}] [expr {$y1 - $inset}] \
        [expr {$x0 + $inset}] [expr {$y0 + $across}] [expr {$x0 + $w - $inset}] [expr {$y1 - $across}] \
        [expr {$x1 - $w + $inset}] [expr {$y0 + $across}] [expr {$x1 - $inset}] [expr {$y1 - $across}]] {
        rect $cut $cx0 $cy0 $cx1 $cy1
        rect mcon $cx0 $cy0 $cx1 $cy1
    }
    rect li [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y0 + $w - $inset}]
    rect li [expr {$x0 + $inset}] [expr {$y1 - $w + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    rect li [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x0 + $w - $inset}] [expr {$y1 - $inset}]
    rect li [expr {$x1 - $w + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]

    rect m1 $x0 $y0 $x1 [expr {$y0 + $w}]
    rect m1 $x0 [expr {$y1 - $w}] $x1 $y1
    rect m1 $x0 $y0 [expr {$x0 + $w}] $y1
    rect m1 [expr {$x1 - $w}] $y0 $x1 $y1

    set well [dict get $layers well]
    if {$well ne ""} {
        set enc [rule nwell.ntap.enc]
        rect $well [expr {$x0 - $enc}] [expr {$y0 - $enc}] [expr {$x1 + $enc}] [expr {$y1 + $enc}]
    }
    list $x0 $y0 $x1 [expr {$y0 + $w}]
}

# A deep n-well under the p-well inside a p-tap ring of outline x0 y0 x1 y1.
# The n-well ring over its edge carries an n-tap ring of its own, next to the
# p-well. Returns the bottom side of the n-tap ring for a label.
proc cacimo::deep_well {x0 y0 x1 y1} {
    variable ring_width
    set inside [rule dnwell.nwell.enc]
    set band [expr {$inside + [rule nwell.dnwell.enc]}]

    # The p-well is the hole in the n-well ring
    set hx0 [expr {$x0 - [rule ptap.nwell.space]}]
    set hy0 [expr {$y0 - [rule ptap.nwell.space]}]
    set hx1 [expr {$x1 + [rule ptap.nwell.space]}]
    set hy1 [expr {$y1 + [rule ptap.nwell.space]}]
    set wx0 [expr {$hx0 - $band}]
    set wy0 [expr {$hy0 - $band}]
    set wx1 [expr {$hx1 + $band}]
    set wy1 [expr {$hy1 + $band}]
    rect nwell $wx0 $wy0 $wx1 $hy0
    rect nwell $wx0 $hy1 $wx1 $wy1
    rect nwell $wx0 $hy0 $hx0 $hy1
    rect nwell $hx1 $hy0 $wx1 $hy1
    rect dnwell [expr {$hx0 - $inside}] [expr {$hy0 - $inside}] [expr {$hx1 + $inside}] [expr {$hy1 + $inside}]

    set enc [expr {[rule nwell.ntap.enc] + $ring_width}]
    guard_ring {tap nsubdiff tapcontact nsubdiffcont well {}} \
        [expr {$hx0 - $enc}] [expr {$hy0 - $enc}] [expr {$hx1 + $enc}] [expr {$hy1 + $enc}]
}
