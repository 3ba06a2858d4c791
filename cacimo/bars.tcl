# Rows of resistor bars, wired by tracks across their heads
#
# Bars stand side by side with a head at the top and one at the bottom. Every
# head carries a metal1 strip of one length, and the metal2 tracks of its end
# run across all the strips of that end, so each strip crosses the same tracks
# and each track spans the whole row.

namespace eval cacimo {
    # NPC grows 95 nm around each bar and its pieces must stay 270 nm apart
    # (npc.2), so the bars keep the kit's own 480 nm
    variable bar_space 480

    # Drawn body of an end dummy: short, and over the 350 nm that xhrpoly
    # needs each way
    variable stub 500
}

# Order the tracks of one end, nearest the bars first. Each role holds one
# {letter net} of every resistor. Of the nets of one role, the resistor whose
# vias so far lie furthest out takes the nearest track, so that the vias of
# both resistors end up as far out in total.
proc cacimo::track_order {roles heads spreadvar} {
    upvar 1 $spreadvar spread
    set order {}
    foreach role $roles {
        set byspread [lsort -command [list apply {{spread a b} {
            expr {[dict get $spread [lindex $b 0]] - [dict get $spread [lindex $a 0]]}
        }} $spread] $role]
        foreach pair $byspread {
            lassign $pair letter net
            dict incr spread $letter [expr {[llength $order] * [dict get $heads $net]}]
            lappend order $net
        }
    }
    return $order
}

# Draw a row of bars of one resistor device.
#   w, l: bar width and model length in nm
#   row: a string of letters, one a bar, with "." for a dummy
#   chains: letter -> nets along that resistor from its first port to its last.
#     Its bars, taken from the left, join them in series, the first one from
#     its bottom head.
#   ends: 1 for a row of short dummies above the bars and one below
# Dummies have both heads on the ring net. Returns net -> {layer x0 y0 x1 y1}
# of the metal that carries each port.
proc cacimo::draw_bars {device w l row chains ends ring} {
    variable resistors
    variable bar_space
    variable stub
    variable track_height
    variable track_pitch
    variable ring_width
    variable margin

    set model [dict get $resistors $device]
    set head [rule xpc.rpo.ext]
    set body [expr {$l - [dict get $model ends]}]
    set pitch [expr {$w + $bar_space}]
    set columns [string length $row]

    # Nets of each bar's bottom and top head
    set nets [dict create]
    set count [dict create]
    for {set c 0} {$c < $columns} {incr c} {
        set letter [string index $row $c]
        if {$letter eq "."} { continue }
        dict incr count $letter
        set i [dict get $count $letter]
        set pair [lrange [dict get $chains $letter] [expr {$i - 1}] $i]
        dict set nets $c [expr {$i % 2 ? $pair : [lreverse $pair]}]
    }

    # Chain nets at even places end at the bottom, at odd ones at the top.
    # Each end lists its links in series order, then its ports.
    set heads [dict create]
    set spread [dict create]
    set own [dict create]
    dict for {letter chain} $chains {
        dict set spread $letter 0
        set last [expr {[llength $chain] - 1}]
        foreach end {bottom top} parity {0 1} {
            set links {}
            set ports {}
            for {set i $parity} {$i <= $last} {incr i 2} {
                set port [expr {$i == 0 || $i == $last}]
                lappend [expr {$port ? "ports" : "links"}] [list $letter [lindex $chain $i]]
                dict set heads [lindex $chain $i] [expr {$port ? 1 : 2}]
            }
            dict lappend own $end [concat $links $ports]
        }
    }
    set tracks [dict create]
    foreach end {top bottom} {
        set lists [dict get $own $end]
        set roles {}
        for {set i 0} {$i < [llength [lindex $lists 0]]} {incr i} {
            lappend roles [lmap list $lists {lindex $list $i}]
        }
        dict set tracks $end [track_order $roles $heads spread]
    }

    # Bodies of the bars from y = 0, and of the end dummies beyond their heads
    set strip [expr {max($head, [llength [dict get $tracks bottom]] * $track_pitch,
        [llength [dict get $tracks top]] * $track_pitch)}]
    set bars [list [list 0 $body]]
    if {$ends} {
        lappend bars [list [expr {-2 * $head - $bar_space - $stub}] $stub] \
            [list [expr {$body + 2 * $head + $bar_space}] $stub]
    }
    set low [expr {-$strip}]
    set high [expr {$body + $strip}]
    foreach bar $bars {
        lassign $bar y0 length
        set low [expr {min($low, $y0 - $head)}]
        set high [expr {max($high, $y0 + $length + $head)}]
    }
    set rx0 [expr {-$margin - $ring_width}]
    set ry0 [expr {$low - $margin - $ring_width}]
    set rx1 [expr {($columns - 1) * $pitch + $w + $margin + $ring_width}]
    set ry1 [expr {$high + $margin + $ring_width}]
    set inset [expr {($ring_width - [rule licon.size]) / 2}]

    # Bars, and li from each dummy out to the ring
    for {set c 0} {$c < $columns} {incr c} {
        set x0 [expr {$c * $pitch}]
        set x1 [expr {$x0 + $w}]
        foreach bar $bars {
            lassign $bar y0 length
            set y1 [expr {$y0 + $length}]
            rect [dict get $model head] $x0 [expr {$y0 - $head}] $x1 $y0
            rect [dict get $model body] $x0 $y0 $x1 $y1
            rect [dict get $model head] $x0 $y1 $x1 [expr {$y1 + $head}]
            if {![dict exists $nets $c]} { continue }
            if {$y0 < 0} {
                rect li $x0 [expr {$ry0 + $inset}] $x1 [expr {$y1 + $head}]
            } elseif {$y0 > 0} {
                rect li $x0 [expr {$y0 - $head}] $x1 [expr {$ry1 - $inset}]
            }
        }
        if {![dict exists $nets $c]} {
            rect li $x0 [expr {$ry0 + $inset}] $x1 [expr {$ry1 - $inset}]
        }
    }

    # Tracks across the row, and each head's strip across its end's tracks
    set active [dict keys $nets]
    set ax0 [expr {[lindex $active 0] * $pitch}]
    set ax1 [expr {[lindex $active end] * $pitch + $w}]
    set edge [rule met1.mcon.enc1]
    set portrects [dict create]
    set trackys [dict create]
    foreach end {bottom top} k {0 1} sign {-1 1} base [list 0 $body] {
        set i 0
        foreach net [dict get $tracks $end] {
            set ty [expr {$base + $sign * ($i * $track_pitch + $track_pitch / 2)}]
            set r [list $ax0 [expr {$ty - $track_height / 2}] $ax1 [expr {$ty + $track_height / 2}]]
            rect m2 {*}$r
            dict set portrects $net [list m2 {*}$r]
            dict set trackys $net $ty
            incr i
        }
        set tip [expr {$base + $sign * $strip}]
        set inner [expr {$base + $sign * $edge}]
        set outer [expr {$base + $sign * ($head - $edge)}]
        dict for {c pair} $nets {
            set x0 [expr {$c * $pitch}]
            set x1 [expr {$x0 + $w}]
            rect mcon [expr {$x0 + $edge}] [expr {min($inner, $outer)}] [expr {$x1 - $edge}] [expr {max($inner, $outer)}]
            rect m1 $x0 [expr {min($base, $tip)}] $x1 [expr {max($base, $tip)}]
            via1 [expr {$x0 + $w / 2}] [dict get $trackys [lindex $pair $k]]
        }
    }

    # Links carry the schematic's names, though no port
    dict for {letter chain} $chains {
        foreach net [lrange $chain 1 end-1] {
            lassign [dict get $portrects $net] layer x0 y0 x1 y1
            box values [um $x0] [um $y0] [um $x1] [um $y1]
            label $net c $layer
        }
    }

    set layers [dict filter $model key tap tapcontact well]
    dict set portrects $ring [list m1 {*}[guard_ring $layers $rx0 $ry0 $rx1 $ry1]]
    return $portrects
}
