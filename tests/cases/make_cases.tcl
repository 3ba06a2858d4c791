# Writes the committed cases of the layout invariant check in tests/cases/inv/
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/make_cases.tcl
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path $root
package require cacimo
drc off

# An output folder in CACIMO_ARGS lets the tests compare a fresh set
set scratch [file join $root build cases]
set outdir [file join $root tests cases inv]
if {[info exists env(CACIMO_ARGS)] && [llength $env(CACIMO_ARGS)]} {
    set outdir [file normalize [lindex $env(CACIMO_ARGS) 0]]
}
file delete -force $scratch
file mkdir $outdir
foreach old [glob -nocomplain -directory $outdir *.mag] {
    file delete $old
}

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc box_nm {x0 y0 x1 y1} {
    box values [cacimo::um $x0] [cacimo::um $y0] [cacimo::um $x1] [cacimo::um $y1]
}

# Layers of a saved cell, in nm
proc layers_nm {path} {
    set layers [dict get [cacimo::inv::read_mag [slurp $path]] layers]
    dict map {layer rects} $layers {
        lmap r $rects { lmap v $r { expr {$v * 5} } }
    }
}

proc rects_of {layers names} {
    set rects {}
    foreach name $names {
        if {[dict exists $layers $name]} {
            lappend rects {*}[dict get $layers $name]
        }
    }
    return $rects
}

proc overlap {a b} {
    lassign $a a0 b0 a1 b1
    lassign $b c0 d0 c1 d1
    expr {$a0 < $c1 && $c0 < $a1 && $b0 < $d1 && $d0 < $b1}
}

# Unit islands of a mirror as rows of {x0 y0 x1 y1}, bottom row and left
# column first. A unit of B is taller than one of A, so the rows are told
# apart by the centre line they share.
proc islands {path} {
    set layers [layers_nm $path]
    set rows [dict create]
    foreach piece [cacimo::inv::pieces [rects_of $layers {ndiff ndiffc nmos}]] {
        set bbox [cacimo::inv::bbox $piece]
        dict lappend rows [expr {[lindex $bbox 1] + [lindex $bbox 3]}] $bbox
    }
    lmap axis [lsort -integer [dict keys $rows]] {
        lsort -integer -index 0 [dict get $rows $axis]
    }
}

# Gate bar of a unit island of mirror_n, as {y0 y1}: the poly band across
# the whole island nearest to it, above or below
proc bar {row col} {
    set path [file join $::scratch mirror_n.mag]
    lassign [lindex [islands $path] $row $col] x0 y0 x1 y1
    set layers [layers_nm $path]
    set across {}
    set nearest ""
    foreach r [dict get $layers poly] {
        lassign $r rx0 ry0 rx1 ry1
        if {$rx0 > $x0 || $rx1 < $x1 || ($ry0 < $y1 && $ry1 > $y0)} {
            continue
        }
        lappend across $r
        set distance [expr {$ry0 >= $y1 ? $ry0 - $y1 : $y0 - $ry1}]
        if {$nearest eq "" || $distance < [lindex $nearest 0]} {
            set nearest [list $distance $r]
        }
    }
    foreach piece [cacimo::inv::pieces [rects_of $layers {poly polycont}]] {
        if {[lindex $nearest 1] ni $piece} {
            continue
        }
        set band [lmap r $across {expr {$r in $piece ? $r : [continue]}}]
        lassign [cacimo::inv::bbox $band] -> by0 -> by1
        return [list $by0 $by1]
    }
}

# Is the gate bar of a unit below its island, as in the lower half?
proc bar_below {row col} {
    lassign [lindex [islands [file join $::scratch mirror_n.mag]] $row $col] x0 y0 x1 y1
    expr {[lindex [bar $row $col] 1] <= $y0}
}

# Box that moves one unit of mirror_n: its island, the metal1 strips that run
# from it to the tracks and the poly end caps on that side, and 100 nm past
# the island towards the gate bar. A dummy's strips run to its bar instead and
# are cut there with the poly.
proc unit_box {row col} {
    set path [file join $::scratch mirror_n.mag]
    lassign [lindex [islands $path] $row $col] x0 y0 x1 y1
    set layers [layers_nm $path]
    set below [bar_below $row $col]
    set endcap [cacimo::rule poly.endcap]
    set far [expr {$below ? $y1 + $endcap : $y0 - $endcap}]
    foreach piece [cacimo::inv::pieces [rects_of $layers {metal1 viali via1}]] {
        set bbox [cacimo::inv::bbox $piece]
        if {[lindex $bbox 0] >= $x0 && [lindex $bbox 2] <= $x1 && [overlap $bbox [list $x0 $y0 $x1 $y1]]} {
            set far [expr {$below ? max($far, [lindex $bbox 3]) : min($far, [lindex $bbox 1])}]
        }
    }
    if {$below} {
        list $x0 [expr {$y0 - 100}] $x1 $far
    } else {
        list $x0 $far $x1 [expr {$y1 + 100}]
    }
}

# Start a case from a generated cell
proc start {case cell} {
    load [file join $::scratch $cell]
    cellname rename [cellname list self] $case
    units microns
    snap internal
}

proc finish {case} {
    select clear
    cacimo::save_cell $case $::outdir
}

# Magic leaves viali behind when it moves or copies the contacts stacked
# under it. The cases leave it out of the selection and paint the viali of
# mirror_n inside the box again, dx and dy over.
proc repaint_viali {x0 y0 x1 y1 dx {dy 0}} {
    foreach r [dict get [layers_nm [file join $::scratch mirror_n.mag]] viali] {
        if {[overlap $r [list $x0 $y0 $x1 $y1]]} {
            lassign $r vx0 vy0 vx1 vy1
            box_nm [expr {max($vx0, $x0) + $dx}] [expr {max($vy0, $y0) + $dy}] \
                [expr {min($vx1, $x1) + $dx}] [expr {min($vy1, $y1) + $dy}]
            paint viali
        }
    }
}

# Move one unit of mirror_n in the box of unit_box, and leave the metal2
# tracks and the gate bar. A via1 that moves leaves a notch in its track,
# which is painted over before the via1 goes down again. The cut poly, and a
# dummy's cut strips, still overlap after a move along the row or towards the
# bar; after a move away from the bar they are painted again across the gap.
proc shift_unit {row col dx dy {offset 0}} {
    lassign [unit_box $row $col] x0 y0 x1 y1
    set layers [layers_nm [file join $::scratch mirror_n.mag]]
    box_nm [expr {$x0 + $offset}] $y0 [expr {$x1 + $offset}] $y1
    erase viali
    select area ndiff,ndiffc,nmos,poly,locali,metal1,via1
    move [expr {$dx < 0 ? "w" : "e"}] [cacimo::um [expr {abs($dx)}]]
    move [expr {$dy < 0 ? "s" : "n"}] [cacimo::um [expr {abs($dy)}]]
    select clear
    repaint_viali $x0 $y0 $x1 $y1 [expr {$dx + $offset}] $dy

    set vias [lmap r [dict get $layers via1] {
        expr {[overlap $r [list $x0 $y0 $x1 $y1]] ? $r : [continue]}
    }]
    foreach r $vias {
        lassign $r vx0 vy0 vx1 vy1
        box_nm [expr {$vx0 + $offset}] $vy0 [expr {$vx1 + $offset}] $vy1
        paint metal2
    }
    foreach r $vias {
        lassign $r vx0 vy0 vx1 vy1
        box_nm [expr {$vx0 + $offset + $dx}] [expr {$vy0 + $dy}] [expr {$vx1 + $offset + $dx}] [expr {$vy1 + $dy}]
        paint via1
    }

    set below [bar_below $row $col]
    if {$below ? $dy <= 0 : $dy >= 0} {
        return
    }
    set cut [expr {$below ? $y0 : $y1}]
    foreach layer {poly metal1} {
        foreach r [dict get $layers $layer] {
            lassign $r rx0 ry0 rx1 ry1
            if {$rx0 >= $x0 && $rx1 <= $x1 && $ry0 < $cut && $ry1 > $cut} {
                box_nm [expr {max($rx0, $rx0 + $dx) + $offset}] [expr {min($cut, $cut + $dy)}] \
                    [expr {min($rx1, $rx1 + $dx) + $offset}] [expr {max($cut, $cut + $dy)}]
                paint $layer
            }
        }
    }
}

# Erase one unit island with the poly end caps that would be left floating.
# The gate poly on the bar side stays, on the ring net with the dummy bar.
proc erase_unit {row col} {
    lassign [lindex [islands [file join $::scratch mirror_n.mag]] $row $col] x0 y0 x1 y1
    box_nm $x0 $y0 $x1 $y1
    erase nmos,ndiff,ndiffc
    set endcap [cacimo::rule poly.endcap]
    if {[bar_below $row $col]} {
        box_nm $x0 $y1 $x1 [expr {$y1 + $endcap}]
    } else {
        box_nm $x0 [expr {$y0 - $endcap}] $x1 $y0
    }
    erase poly
}

# Outline of the guard ring of a generated cell
proc ring_box {cell} {
    set layers [layers_nm [file join $::scratch $cell.mag]]
    cacimo::inv::bbox [rects_of $layers {psubdiff psubdiffcont nsubdiff nsubdiffcont}]
}

# Generated cells
foreach cell {mirror_n mirror_p fet_n fet_plvt} {
    cacimo::generate [file join $root cells $cell.tcl] $cell $scratch
}

# Clean mirrors
foreach {case cell} {clean_n mirror_n clean_p mirror_p} {
    start $case $cell
    finish $case
}

# One unit off its row or column
foreach {case dx dy} {moved_0 0 0 moved_north_5 0 5 moved_east_5 5 0} {
    start $case mirror_n
    shift_unit 1 2 $dx $dy
    finish $case
}

# One dummy gone beside the array. Rows are numbered from the bottom, so row 1
# is BAAB and row 2 is ABBA; the top and bottom cases are each drawn twice,
# beside a wide B unit and beside a narrower A unit.
foreach {case row col} {
    no_dummy_left 1 0
    no_dummy_right 2 5
    no_dummy_top 3 2
    no_dummy_bottom 0 1
    no_dummy_top_a 3 1
    no_dummy_bottom_a 0 2
} {
    start $case mirror_n
    erase_unit $row $col
    finish $case
}

# Dummies that are not the unit's own or not off, all beside row 1 (BAAB):
# its left dummy tied to the gate net through its bar, narrowed by 250 nm at
# each end, its gates lengthened by 50 nm, its shared drain strip cut from the
# bar, moved west by 0 and 5 nm, and its right dummy moved 2 um out with its
# bar.
lassign [ring_box mirror_n] rx0 ry0 rx1 ry1
set units [islands [file join $scratch mirror_n.mag]]
lassign [lindex $units 1 0] dx0 dy0 dx1 dy1
set ax0 [lindex $units 1 1 0]
lassign [bar 1 0] by0 by1

# Row 1 is drawn upside down, its bar below the units, but the cases follow
# the bar to whichever side it is on: the gap from the units to the bar, and
# the units' other side 200 nm out, past the poly end caps
set below [bar_below 1 0]
set gap [expr {$below ? [list $by1 $dy0] : [list $dy1 $by0]}]
set outside [expr {$below ? $dy1 + 200 : $dy0 - 200}]
set bridge [expr {($by0 + $by1) / 2 / 5 * 5}]
set fingers [lmap r [dict get [layers_nm [file join $scratch mirror_n.mag]] nmos] {
    expr {[overlap $r [list $dx0 $dy0 $dx1 $dy1]] ? $r : [continue]}
}]

start dummy_on_g mirror_n
box_nm [expr {$rx0 + $cacimo::ring_width}] $by0 [expr {$dx0 - 100}] $by1
erase metal1
box_nm [expr {$dx1 - 100}] [expr {$bridge - 85}] [expr {$ax0 + 100}] [expr {$bridge + 85}]
paint metal1
finish dummy_on_g

start dummy_narrow mirror_n
foreach {y0 y1} [list $dy0 [expr {$dy0 + 250}] [expr {$dy1 - 250}] $dy1] {
    box_nm $dx0 $y0 $dx1 $y1
    erase nmos,ndiff,ndiffc
    foreach r $fingers {
        box_nm [lindex $r 0] $y0 [lindex $r 2] $y1
        paint poly
    }
}
finish dummy_narrow

start dummy_long mirror_n
foreach r $fingers {
    lassign $r x0 y0 x1 y1
    box_nm $x1 $y0 [expr {$x1 + 50}] $y1
    paint nmos
}
finish dummy_long

set strips [lsort -integer -index 0 [lmap r [dict get [layers_nm [file join $scratch mirror_n.mag]] ndiffc] {
    expr {[overlap $r [list $dx0 $dy0 $dx1 $dy1]] ? $r : [continue]}
}]]
set drain [lindex $strips 1]
start dummy_drain_floating mirror_n
box_nm [expr {[lindex $drain 0] - 100}] [lindex $gap 0] [expr {[lindex $drain 2] + 100}] [lindex $gap 1]
erase metal1
finish dummy_drain_floating

foreach {case dx} {dummy_moved_0 0 dummy_moved_west_5 -5} {
    start $case mirror_n
    shift_unit 1 0 $dx 0
    finish $case
}

lassign [lindex $units 1 5] fx0 fy0 fx1 fy1
lassign [bar 1 5] fby0 fby1
set far [list $fx0 [expr {min($fby0, $fy0 - 200)}] $fx1 [expr {max($fby1, $fy1 + 200)}]]
start dummy_far mirror_n
box_nm {*}$far
erase viali
select area ndiff,ndiffc,nmos,poly,polycont,locali,metal1
move e [cacimo::um 2000]
select clear
repaint_viali {*}$far 2000
finish dummy_far

# An extra dummy with its gate left floating, one pitch left of row 1's left
# dummy. The ring is stretched left by a pitch to make room. The copy keeps
# the unit's strips up to the bar, whose metal1 link to the ring ties source
# and drain, and leaves the gate poly just short of the bar.
set pitch [expr {$ax0 - $dx0}]
start dummy_extra_floating mirror_n
box_nm [expr {$rx0 - 1000}] [expr {$ry0 - 1000}] [expr {$rx0 + $cacimo::ring_width + 100}] [expr {$ry1 + 1000}]
select area
stretch w [cacimo::um $pitch]
set copied [list $dx0 [expr {min($outside, $by1)}] $dx1 [expr {max($outside, $by0)}]]
box_nm {*}$copied
select area ndiff,ndiffc,nmos,poly,locali,metal1
box_nm $dx0 $by0 $dx1 $by1
select more area metal1
copy w [cacimo::um $pitch]
select clear
repaint_viali {*}$copied -$pitch
finish dummy_extra_floating

# Ring with a gap in its tap on the left side
set middle [expr {($ry0 + $ry1) / 2 / 5 * 5}]
start ring_gap mirror_n
box_nm $rx0 [expr {$middle - 1000}] [expr {$rx0 + $cacimo::ring_width}] [expr {$middle + 1000}]
erase psubdiff,psubdiffcont
finish ring_gap

# Ring whose left side keeps its tap but loses its tap contacts, all of them
# or over 2 um and 2.005 um in the middle
set bare [list ring_bare_left [expr {$ry0 + $cacimo::ring_width}] [expr {$ry1 - $cacimo::ring_width}]]
foreach {case length} {ring_bare_2000 2000 ring_bare_2005 2005} {
    lappend bare $case [expr {$middle - 1000}] [expr {$middle - 1000 + $length}]
}
foreach {case y0 y1} $bare {
    start $case mirror_n
    box_nm $rx0 $y0 [expr {$rx0 + $cacimo::ring_width}] $y1
    erase psubdiffcont
    paint psubdiff
    finish $case
}

# Ring labelled with a net that only starts like the supply
foreach {case cell net} {ring_vssa mirror_n vssa ring_vss_sense mirror_n vss_sense ring_vdd3v3 mirror_p vdd3v3} {
    lassign [ring_box $cell] lx0 ly0 lx1 ly1
    start $case $cell
    box_nm $lx0 $ly0 $lx1 [expr {$ly0 + $cacimo::ring_width}]
    select area labels
    setlabel text $net
    finish $case
}

# Ring without its supply label
start ring_unlabelled mirror_n
box_nm $rx0 $ry0 $rx1 [expr {$ry0 + $cacimo::ring_width}]
erase labels
finish ring_unlabelled

# Ring cut off from its supply: the label goes down onto a new pad of metal1,
# and the link from the pad up to the ring is cut again.
set pad [expr {$ry0 - 1000}]
start ring_cut_off mirror_n
box_nm $rx0 [expr {$pad - $cacimo::ring_width}] $rx1 $pad
paint metal1
box_nm [expr {$rx0 + 1000}] $pad [expr {$rx0 + 1300}] $ry0
paint metal1
box_nm $rx0 $ry0 $rx1 [expr {$ry0 + $cacimo::ring_width}]
select area labels
move s [cacimo::um [expr {$ry0 - $pad + $cacimo::ring_width}]]
select clear
box_nm [expr {$rx0 + 1000}] [expr {$pad + 300}] [expr {$rx0 + 1300}] [expr {$ry0 - 300}]
erase metal1
finish ring_cut_off

# Two mirrors in one cell, sharing one side of their rings. The right one is
# drawn first with its own nets and moved over, then the left one is drawn.
proc draw_mirror_nets {spec drains gate source} {
    cacimo::draw_array [dict get $spec device] [dict get $spec l_nm] \
        [dict get $spec fingers] [dict get $spec dummies] [dict get $spec rows] \
        [dict create A [dict get $spec w_nm] B [dict get $spec wout_nm]] \
        $drains $gate $source [dict get $spec ring]
}

proc label_ports {ports nets index} {
    foreach net $nets {
        lassign [dict get $ports $net] layer x0 y0 x1 y1
        cacimo::port $net $layer $index $x0 $y0 $x1 $y1
        incr index
    }
}

set spec [cacimo::check_cell mirror_n \
    [dict get [cacimo::read_cells [file join $root cells mirror_n.tcl]] mirror_n]]
lassign [ring_box mirror_n] rx0 ry0 rx1 ry1
set step [expr {$rx1 - $rx0 - $cacimo::ring_width}]
foreach {case left right} {pair_worse_left 10 5 pair_worse_right 5 10} {
    cacimo::open_cell $case
    label_ports [draw_mirror_nets $spec {A dc B dd} h t] {dc dd h t} 6
    box_nm [expr {$rx0 - 1000}] [expr {$ry0 - 1000}] [expr {$rx1 + 1000}] [expr {$ry1 + 1000}]
    select area
    move e [cacimo::um $step]
    select clear
    label_ports [draw_mirror_nets $spec {A da B db} g s] {da db g s vss} 1
    shift_unit 1 2 0 $left
    shift_unit 1 2 0 $right $step
    finish $case
}

# Follower pairs of nfet_03v3_nvt units, 2/0.6 um with two fingers, drawn
# through draw_array past the dict check: two, three and four units of a
# device side by side, and three of B in the second row only. A mirror drawn
# four by four is no pair, and the rule leaves it alone.
foreach {case rows} {
    pair_aabb {AABB BBAA}
    pair_aaabbb {AAABBB BBBAAA}
    pair_aaaabbbb {AAAABBBB BBBBAAAA}
    pair_bbb_second {ABABAB ABBBAA}
} {
    cacimo::open_cell $case
    label_ports [cacimo::draw_array nfet_03v3_nvt 600 2 1 $rows [dict create A 2000 B 2000] \
        [dict create A da B db] [dict create A ga B gb] [dict create A sa B sb] vss] \
        {da db ga gb sa sb vss} 1
    finish $case
}
cacimo::open_cell mirror_aaaabbbb
label_ports [cacimo::draw_array [dict get $spec device] [dict get $spec l_nm] \
    [dict get $spec fingers] 1 {AAAABBBB BBBBAAAA} \
    [dict create A [dict get $spec w_nm] B [dict get $spec wout_nm]] \
    [dict create A da B db] g s vss] {da db g s vss} 1
finish mirror_aaaabbbb

# Pair of res_high_po bars, D A B B A D, with short dummies above and below
# every active bar. Every dummy is tied to the ring through li at both ends.
# Columns in shifts are drawn that many nm to the right, the end dummy
# named in omit (as "top 2" or "bottom 1") is left out, and the one named in
# nudge (as "top 2 5") is drawn that many nm to the right.
proc res_pair {case margin {shifts {}} {omit {}} {nudge {}}} {
    set width 350
    set head 1000
    set body 4000
    set stub 1000
    set gap 480
    set pitch 830
    set ring $cacimo::ring_width
    set tall [expr {2 * $head + $body}]
    set short [expr {2 * $head + $stub}]
    set x1 [expr {5 * $pitch + $width}]
    set rx0 [expr {-$margin - $ring}]
    set ry0 [expr {-$gap - $short - $margin - $ring}]
    set rx1 [expr {$x1 + $margin + $ring}]
    set ry1 [expr {$tall + $gap + $short + $margin + $ring}]
    set inset [expr {($ring - [cacimo::rule licon.size]) / 2}]

    cacimo::open_cell $case
    set bars {}
    for {set col 0} {$col < 6} {incr col} {
        set x [expr {$col * $pitch + ([dict exists $shifts $col] ? [dict get $shifts $col] : 0)}]
        set active [expr {$col >= 1 && $col <= 4}]
        lappend bars [list $x 0 $tall [expr {$active ? "active" : "side"}]]
        if {$active} {
            foreach end {bottom top} y [list [expr {-$gap - $short}] [expr {$tall + $gap}]] {
                set dx [expr {"$end $col" eq [lrange $nudge 0 1] ? [lindex $nudge 2] : 0}]
                if {"$end $col" ne $omit} {
                    lappend bars [list [expr {$col * $pitch + $dx}] $y $short $end]
                }
            }
        }
    }
    foreach bar $bars {
        lassign $bar x y length kind
        set right [expr {$x + $width}]
        set top [expr {$y + $length}]
        cacimo::rect xpc $x $y $right [expr {$y + $head}]
        cacimo::rect xhrpoly $x [expr {$y + $head}] $right [expr {$top - $head}]
        cacimo::rect xpc $x [expr {$top - $head}] $right $top
        switch $kind {
            active {
                cacimo::rect li $x $y $right [expr {$y + $head}]
                cacimo::rect li $x [expr {$top - $head}] $right $top
            }
            side {
                cacimo::rect li $x [expr {$ry0 + $inset}] $right [expr {$ry1 - $inset}]
            }
            bottom {
                cacimo::rect li $x [expr {$ry0 + $inset}] $right $top
            }
            top {
                cacimo::rect li $x $y $right [expr {$ry1 - $inset}]
            }
        }
    }

    # A tops on inp, B tops on inn, every bottom on sg, each on its own rail
    set rails {}
    foreach {net cols y} [list inp {1 4} [expr {$tall - 850}] inn {2 3} [expr {$tall - 350}] sg {1 2 3 4} 350] {
        set xs {}
        foreach col $cols {
            set x [expr {$col * $pitch + ([dict exists $shifts $col] ? [dict get $shifts $col] : 0)}]
            cacimo::rect mcon [expr {$x + 90}] [expr {$y + 90}] [expr {$x + 260}] [expr {$y + 260}]
            lappend xs $x
        }
        set rail [list [expr {[tcl::mathfunc::min {*}$xs] + 30}] [expr {$y + 30}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $width - 30}] [expr {$y + 320}]]
        cacimo::rect m1 {*}$rail
        dict set rails $net $rail
    }

    set side [cacimo::guard_ring {tap psubdiff tapcontact psubdiffcont well {}} $rx0 $ry0 $rx1 $ry1]
    set index 1
    foreach net {inp inn sg} {
        cacimo::port $net m1 $index {*}[dict get $rails $net]
        incr index
    }
    cacimo::port vss m1 $index {*}$side
    finish $case
}

# With every edge on the 10 nm grid Magic saves the cell without magscale, so
# the _5nm cases set the ring 5 nm further out to keep the cell on the 5 nm grid.
res_pair res_pair 1000
res_pair res_pair_5nm 1005
res_pair res_moved 1000 {1 5}
res_pair res_no_end_dummy 1000 {} {top 2}
res_pair res_no_end_dummy_5nm 1005 {} {top 2}
res_pair res_end_dummy_east_5 1000 {} {} {top 2 5}

# Resistor pair and single resistor of two bars in series each, from
# tests/cases/res_cells.tcl. The pair's first active bar from the left is one
# of A. The cases move it 5 nm east with its heads, make the net between A's
# bars a port, and take away the end dummy above it.
foreach cell {respair_2 res_2} {
    cacimo::generate [file join $root tests cases res_cells.tcl] $cell $scratch
}
foreach {case cell} {res_series_pair respair_2 res_series_single res_2} {
    start $case $cell
    finish $case
}

set pair [file join $scratch respair_2.mag]
set bodies [lmap piece [cacimo::inv::pieces [dict get [layers_nm $pair] ppolyres]] {cacimo::inv::bbox $piece}]
set column [lindex [lsort -integer -unique [lmap b $bodies {lindex $b 0}]] 1]
lassign [lsort -integer -index 1 [lmap b $bodies {expr {[lindex $b 0] == $column ? $b : [continue]}}]] \
    below bar above
set head [cacimo::rule xpc.rpo.ext]
set whole [list [lindex $bar 0] [expr {[lindex $bar 1] - $head}] [lindex $bar 2] [expr {[lindex $bar 3] + $head}]]

start res_series_moved respair_2
box_nm {*}$whole
erase viali
select area xpolycontact,ppolyres
move e [cacimo::um 5]
select clear
foreach r [dict get [layers_nm $pair] viali] {
    if {[overlap $r $whole]} {
        box_nm {*}$r
        paint viali
    }
}
finish res_series_moved

regexp -line {^rlabel metal2 (-?\d+) (-?\d+) (-?\d+) (-?\d+) 0 A_1$} [slurp $pair] -> lx0 ly0 lx1 ly1
start res_series_tapped respair_2
box values {*}[lmap v [list $lx0 $ly0 $lx1 $ly1] {cacimo::um [expr {$v * 5}]}]
port make 6
finish res_series_tapped

start res_series_no_end_dummy respair_2
box_nm [lindex $above 0] [expr {[lindex $above 1] - $head}] [lindex $above 2] [expr {[lindex $above 3] + $head}]
erase xpolycontact,ppolyres
finish res_series_no_end_dummy

# MOSFET resistor of two units in a p-well over deep n-well, from
# tests/cases/rmos_cells.tcl. The cases cut the n-tap ring on its left side,
# take the contacts off that side, name the p-tap ring vss and the n-tap ring
# vss or nothing, take the deep n-well away or draw it with its left edge on
# the p-tap ring's and 5 nm inside it, and turn both units the same way.
cacimo::generate [file join $root tests cases rmos_cells.tcl] rmos_2 $scratch
set rmos [file join $scratch rmos_2.mag]
lassign [cacimo::inv::bbox [rects_of [layers_nm $rmos] {psubdiff psubdiffcont}]] px0 py0 px1 py1
lassign [cacimo::inv::bbox [rects_of [layers_nm $rmos] {nsubdiff nsubdiffcont}]] nx0 ny0 nx1 ny1
set middle [expr {($ny0 + $ny1) / 2 / 5 * 5}]

start rmos_clean rmos_2
finish rmos_clean

start rmos_well_cut rmos_2
box_nm $nx0 [expr {$middle - 1000}] [expr {$nx0 + $cacimo::ring_width}] [expr {$middle + 1000}]
erase nsubdiff,nsubdiffcont
finish rmos_well_cut

start rmos_well_bare rmos_2
box_nm $nx0 [expr {$ny0 + $cacimo::ring_width}] [expr {$nx0 + $cacimo::ring_width}] [expr {$ny1 - $cacimo::ring_width}]
erase nsubdiffcont
paint nsubdiff
finish rmos_well_bare

# The label of each ring lies on its bottom side
foreach {case x0 y0 x1} [list rmos_ring_vss $px0 $py0 $px1 rmos_well_vss $nx0 $ny0 $nx1] {
    start $case rmos_2
    box_nm $x0 $y0 $x1 [expr {$y0 + $cacimo::ring_width}]
    select area labels
    setlabel text vss
    finish $case
}

start rmos_well_unlabelled rmos_2
box_nm $nx0 $ny0 $nx1 [expr {$ny0 + $cacimo::ring_width}]
erase labels
finish rmos_well_unlabelled

lassign [cacimo::inv::bbox [rects_of [layers_nm $rmos] dnwell]] dx0 dy0 dx1 dy1
foreach {case left} [list rmos_no_dnwell {} rmos_dnwell_edge $px0 rmos_dnwell_in_5 [expr {$px0 + 5}]] {
    start $case rmos_2
    box_nm $dx0 $dy0 $dx1 $dy1
    erase dnwell
    if {$left ne ""} {
        box_nm $left $dy0 $dx1 $dy1
        paint dnwell
    }
    finish $case
}

set spec [cacimo::check_cell rmos_2 [dict get [cacimo::read_cells [file join $root tests cases rmos_cells.tcl]] rmos_2]]
set w [dict get $spec w_nm]
cacimo::open_cell rmos_one_way
set ports [cacimo::draw_array [dict get $spec device] [dict get $spec l_nm] 1 1 {A B} \
    [dict create A $w B $w] b g a body outline]
dict set ports vdd [list m1 {*}[cacimo::deep_well {*}$outline]]
label_ports $ports {a b g body vdd} 1
finish rmos_one_way

# Devices the check has no class for: a diode added to mirror_n in the empty
# track space of its bottom dummy row, halfway from its units up to the gate
# bar of row 1, and fet_plvt with its gates on plain pmos
set centre [expr {([lindex $units 0 0 3] + [lindex [bar 1 0] 0]) / 2 / 5 * 5}]
start diode_added mirror_n
box_nm 1000 [expr {$centre - 400}] 2000 [expr {$centre + 400}]
paint ndiode
box_nm 1415 [expr {$centre - 85}] 1585 [expr {$centre + 85}]
paint ndiodec
box_nm 1335 [expr {$centre - 165}] 1665 [expr {$centre + 165}]
paint locali
finish diode_added

start plain_pmos fet_plvt
foreach gate [dict get [layers_nm [file join $scratch fet_plvt.mag]] pmoslvt] {
    box_nm {*}$gate
    erase pmoslvt
    paint pmos
}
finish plain_pmos

# Single transistor where an array is expected
start single_fet fet_n
finish single_fet

# Unreadable files
set text [slurp [file join $outdir clean_n.mag]]
set lines [split [string trimright $text \n] \n]
spit [file join $outdir garbled_cut.mag] [join [lrange $lines 0 end-8] \n]\n
spit [file join $outdir garbled_junk.mag] \
    [join [linsert $lines [expr {[llength $lines] / 2}] "rect 10 20 30"] \n]\n

quit -noprompt
