# Blocks: instances of signed-off cells, placed in rows and joined by channel routing
#
# A block adds only metal2, metal3, via1 and via2 to its cells. The cells stand
# in rows about one vertical axis, with a channel between each two rows. Every
# pin leaves its cell on a metal3 stub, straight up or down into a channel,
# where a metal2 track takes it sideways. Nets that reach more than one
# channel, or an edge, also get metal3 trunks in a column on each side of the
# rows. A net of the p half keeps left of the axis and its n twin right, on
# mirrored tracks and trunks, so that the two halves see the same wiring. vss
# and vdd are straps across the bottom and the top of the block.

namespace eval cacimo::block {
    variable stub 400
    variable track 300
    variable pitch 600
    variable trunk_pitch 800
    variable margin 900
    variable edge_margin 800
    variable strap 2000
    variable strap_gap 600
}

# dict getdef of Tcl 8.7, which Magic's Tcl lacks
proc cacimo::block::getdef {dictionary args} {
    set keys [lrange $args 0 end-1]
    if {[dict exists $dictionary {*}$keys]} {
        return [dict get $dictionary {*}$keys]
    }
    return [lindex $args end]
}

proc cacimo::block::fail {message} {
    return -code error -errorcode {CACIMO BLOCK} $message
}

# The ports and instances of a schematic generator such as xschem/cccs_sch.tcl,
# read from its `ports` and `instances` tables without running the rest
proc cacimo::block::schematic {path} {
    if {![file readable $path]} {
        fail "schematic $path: no such file"
    }
    set interp [interp create -safe]
    $interp eval {proc puts {args} {}}
    set code [catch {
        $interp invokehidden source $path
        list [$interp eval {set ports}] [$interp eval {set instances}]
    } result]
    interp delete $interp
    if {$code} {
        fail "schematic $path: cannot read: [lindex [split $result \n] 0]"
    }
    return $result
}

# Paint, labels and port order of a saved cell, in nm
proc cacimo::block::read_mag {path} {
    if {![file readable $path]} {
        fail "no readable $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set layer ""
    set rects [dict create]
    set labels {}
    set ports {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} {
            continue
        }
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            dict lappend rects $layer [list [expr {$x0 * 5}] [expr {$y0 * 5}] [expr {$x1 * 5}] [expr {$y1 * 5}]]
        } elseif {[regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> l x0 y0 x1 y1 name]} {
            lappend labels [list $name $l [expr {$x0 * 5}] [expr {$y0 * 5}] [expr {$x1 * 5}] [expr {$y1 * 5}]]
        } elseif {[regexp {^port (\d+) } $line -> index]} {
            lappend ports [list $index [lindex $labels end 0]]
        }
    }
    set box {Inf Inf -Inf -Inf}
    dict for {layer list} $rects {
        foreach r $list {
            set box [cover $box $r]
        }
    }
    if {[lindex $box 0] == Inf} {
        fail "$path: no paint"
    }
    set order [lmap port [lsort -integer -index 0 $ports] {lindex $port 1}]
    dict create rects $rects labels $labels ports $order bbox $box
}

proc cacimo::block::cover {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    list [expr {min($ax0, $bx0)}] [expr {min($ay0, $by0)}] [expr {max($ax1, $bx1)}] [expr {max($ay1, $by1)}]
}

proc cacimo::block::touch {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1}
}

# Metal3 spines of a cell: its metal3 and via2 pieces merged into columns
proc cacimo::block::spines {mag} {
    set rects [dict get $mag rects]
    set columns {}
    foreach piece [concat [getdef $rects metal3 {}] [getdef $rects via2 {}]] {
        set merged $piece
        set rest {}
        foreach column $columns {
            if {[touch $column $merged]} {
                set merged [cover $column $merged]
            } else {
                lappend rest $column
            }
        }
        set columns [lappend rest $merged]
    }
    return $columns
}

# What the router needs of one cell: its box, its port order, and for each
# port its spines, its metal2 strip or its ring. `net_of` names the net of a
# spine.
proc cacimo::block::describe {name mag net_of} {
    set ports [dict get $mag ports]
    set cell [dict create bbox [dict get $mag bbox] ports $ports spines {} strips {} heads {} rings {}]
    foreach column [spines $mag] {
        set net [{*}$net_of $name $column]
        if {$net in $ports} {
            dict set cell spines $net [linsert [getdef $cell spines $net {}] end $column]
        }
    }
    set metal1 [getdef [dict get $mag rects] metal1 {}]
    foreach label [dict get $mag labels] {
        lassign $label net layer x0 y0 x1 y1
        if {$net ni $ports} {
            continue
        }
        if {$layer eq "metal2"} {
            # The strip's own via1 marks the head of the resistor it ends
            set head [expr {($x0 + $x1) / 2}]
            foreach r [getdef [dict get $mag rects] via1 {}] {
                lassign $r a b c d
                if {$a >= $x0 && $c <= $x1 && $b >= $y0 && $d <= $y1} {
                    set head [expr {($a + $c) / 2}]
                }
            }
            dict set cell strips $net [list $x0 $y0 $x1 $y1]
            dict set cell heads $net $head
        } elseif {$layer eq "metal1"} {
            # A ring is labelled on its bottom side, and its left side reaches the top
            set top $y1
            foreach r $metal1 {
                if {[lindex $r 0] == $x0 && [lindex $r 3] > $top} {
                    set top [lindex $r 3]
                }
            }
            dict set cell rings $net [list $x0 $y0 $x1 $top [expr {$y1 - $y0}]]
        }
    }
    foreach net $ports {
        if {![dict exists $cell spines $net] && ![dict exists $cell strips $net] && ![dict exists $cell rings $net]} {
            fail "$name: port $net has no spine, strip or ring"
        }
    }
    return $cell
}

# A placement {a c f} maps x to a x + c and y to y + f
proc cacimo::block::xform {placement rect} {
    lassign $placement a c f
    lassign $rect x0 y0 x1 y1
    set u [expr {$a * $x0 + $c}]
    set v [expr {$a * $x1 + $c}]
    list [expr {min($u, $v)}] [expr {$y0 + $f}] [expr {max($u, $v)}] [expr {$y1 + $f}]
}

proc cacimo::block::size {cell} {
    lassign [dict get $cell bbox] x0 y0 x1 y1
    list [expr {$x1 - $x0}] [expr {$y1 - $y0}]
}

# The placement that puts a cell's box at x with its bottom on y
proc cacimo::block::place {cell x y flip} {
    lassign [dict get $cell bbox] x0 y0 x1 y1
    if {$flip} {
        list -1 [expr {$x + $x1}] [expr {$y - $y0}]
    } else {
        list 1 [expr {$x - $x0}] [expr {$y - $y0}]
    }
}

# Rows in x: a list of rows, each a list of {instance x flip}, and the widest row
proc cacimo::block::rows_in_x {spec cells cellof} {
    set gap [expr {round([dict get $spec gap] * 1000)}]
    set rows {}
    set widest 0
    set centred {}
    set pairs {}
    foreach row [dict get $spec rows] {
        set items {}
        switch -- [lindex $row 0] {
            centre {
                lassign $row kind instance flip
                lassign [size [dict get $cells [dict get $cellof $instance]]] w
                if {$w % 10} {
                    fail "$instance: its cell is an odd number of grid steps wide and cannot be centred"
                }
                lappend items [list $instance [expr {-$w / 2}] [expr {$flip eq "flip"}]]
                lappend centred $instance
                set span $w
            }
            pair {
                lassign $row kind p n
                if {[dict get $cellof $p] ne [dict get $cellof $n]} {
                    fail "pair $p $n: two different cells"
                }
                lassign [size [dict get $cells [dict get $cellof $n]]] w
                lappend items [list $p [expr {-$gap / 2 - $w}] 1] [list $n [expr {$gap / 2}] 0]
                lappend pairs $p $n
                set span [expr {2 * $w + $gap}]
            }
            bias {
                set span [expr {-$gap}]
                foreach instance [lrange $row 1 end] {
                    incr span [expr {[lindex [size [dict get $cells [dict get $cellof $instance]]] 0] + $gap}]
                }
                set x [expr {-$span / 10 * 5}]
                foreach instance [lrange $row 1 end] {
                    lappend items [list $instance $x 0]
                    incr x [expr {[lindex [size [dict get $cells [dict get $cellof $instance]]] 0] + $gap}]
                }
            }
            default {
                fail "row '$row': no item kind [lindex $row 0] (centre, pair or bias)"
            }
        }
        set widest [expr {max($widest, $span)}]
        lappend rows $items
    }
    foreach instance [dict keys $cellof] {
        set found 0
        foreach items $rows {
            foreach item $items {
                if {[lindex $item 0] eq $instance} { incr found }
            }
        }
        if {$found != 1} {
            fail "$instance: placed $found times in the rows"
        }
    }
    list $rows $widest $centred $pairs
}

# Pins of one placed instance: each a dict of net, kind (spine, strip or
# ring), x of its stub, rect where it starts, way (up or down) and row
proc cacimo::block::pins_of {instance cell placement nets row centred side turns edges} {
    variable trunk_pitch
    lassign [xform $placement [dict get $cell bbox]] bx0 by0 bx1 by1
    set middle [expr {($bx0 + $bx1) / 2}]
    set pins {}
    if {[llength $nets] != [llength [dict get $cell ports]]} {
        fail "$instance: the schematic gives [llength $nets] nets to [llength [dict get $cell ports]] ports"
    }
    foreach port [dict get $cell ports] net $nets {
        set way [getdef $turns $port ""]
        set here {}
        if {[dict exists $cell spines $port]} {
            set columns [lmap r [dict get $cell spines $port] {xform $placement $r}]
            if {$centred && ![dict exists $side $net] && [llength $columns] > 1} {
                # A shared net of a centred cell leaves on both sides
                set chosen $columns
            } else {
                # A half's net leaves on its own side, any other nearest the axis
                set ranked {}
                foreach r $columns {
                    set cx [expr {([lindex $r 0] + [lindex $r 2]) / 2}]
                    if {[dict exists $side $net]} {
                        lappend ranked [list [expr {[dict get $side $net] eq "left" ? $cx : -$cx}] $r]
                    } else {
                        lappend ranked [list [expr {abs($cx)}] $r]
                    }
                }
                set chosen [list [lindex [lsort -integer -index 0 $ranked] 0 1]]
            }
            foreach r $chosen {
                lappend here [list spine [expr {([lindex $r 0] + [lindex $r 2]) / 2}] $r [expr {$way eq "" ? "up" : $way}]]
            }
        } elseif {[dict exists $cell strips $port]} {
            set r [xform $placement [dict get $cell strips $port]]
            lappend here [list strip [strip_x $cell $placement $port $nets $side $middle] $r [expr {$way eq "" ? "down" : $way}]]
        } else {
            lassign [dict get $cell rings $port] x0 y0 x1 top width
            lassign [xform $placement [list $x0 $y0 $x1 $top]] rx0 ry0 rx1 ry1
            set way [expr {$way eq "" ? "down" : $way}]
            set yside [expr {$way eq "down" ? $ry0 : $ry1 - $width}]
            # On the middle of the ring, or on a mirrored pair of places clear
            # of the resistor ends; the n-tap ring around a p-well leaves beside
            # the p-well's own pin
            set ends [lmap p [dict keys [dict get $cell strips]] {strip_x $cell $placement $p $nets $side $middle}]
            set offset [expr {[dict size [dict get $cell rings]] > 1 && $port eq "vdd" ? 2 * $trunk_pitch : 0}]
            while 1 {
                set clear 1
                foreach e $ends {
                    if {abs(abs($e - $middle) - $offset) < $trunk_pitch} { set clear 0 }
                }
                if {$clear} break
                incr offset 100
            }
            set xs [expr {$offset ? [list [expr {$middle - $offset}] [expr {$middle + $offset}]] : [list $middle]}]
            foreach px $xs {
                lappend here [list ring $px [list $px $yside $px [expr {$yside + $width}]] $way]
            }
        }
        foreach pin $here {
            lassign $pin kind px rect way
            lappend pins [dict create instance $instance port $port net $net kind $kind \
                x $px rect $rect way $way row $row edge ""]
        }
        set leave [getdef $edges $port ""]
        if {$leave ne ""} {
            if {$leave ni {top bottom}} {
                fail "$instance: port $port leaves by edge $leave, not top or bottom"
            }
            lassign [lindex $here 0] kind px rect
            lappend pins [dict create instance $instance port $port net $net kind $kind \
                x $px rect $rect way [expr {$leave eq "bottom" ? "down" : "up"}] row $row edge $leave]
        }
    }
    return $pins
}

# Where the stub of a resistor's end leaves its metal2 strip. The two ends of
# a matched pair that belong to the two halves sit at mirrored places, chosen
# so that each runs as far along its strip from the head as its twin does:
# with the heads at h and g from the cell's middle, at (h - g) / 2 and back.
# The ends of shared nets take the places left over, a ports left of the
# middle and b ports right, mirrored with the cell.
proc cacimo::block::strip_x {cell placement port nets side middle} {
    variable trunk_pitch
    set a [lindex $placement 0]
    set netof [dict create]
    foreach p [dict get $cell ports] n $nets {
        dict set netof $p $n
    }
    set taken {0}
    set places [dict create]
    foreach p [lsort [dict keys [dict get $cell strips]]] {
        set n [dict get $netof $p]
        if {![dict exists $side $n] || [dict get $side $n] ne "left"} continue
        foreach q [dict keys [dict get $cell strips]] {
            set m [dict get $netof $q]
            if {[dict exists $side $m] && [dict get $side $m] eq "right" && [string index $q 1] eq [string index $p 1]} {
                set h [expr {$a * [dict get $cell heads $p] + [lindex $placement 1] - $middle}]
                set g [expr {$a * [dict get $cell heads $q] + [lindex $placement 1] - $middle}]
                set u [expr {($h - $g) / 10 * 5}]
                dict set places $p [expr {$middle + $u}]
                dict set places $q [expr {$middle - $u}]
                lappend taken $u [expr {-$u}]
            }
        }
    }
    if {[dict exists $places $port]} {
        return [dict get $places $port]
    }
    set letter [string index $port 0]
    set same [lsort [lsearch -all -inline -glob [dict keys [dict get $cell strips]] ${letter}*]]
    set towards [expr {($letter eq "a") == ($a == 1) ? -1 : 1}]
    set rank 0
    set offset 0
    foreach p $same {
        if {[dict exists $places $p]} continue
        while 1 {
            incr offset $trunk_pitch
            set clear 1
            foreach u $taken {
                if {abs($towards * $offset - $u) < $trunk_pitch} { set clear 0 }
            }
            if {$clear} break
        }
        if {$p eq $port} {
            return [expr {$middle + $towards * $offset}]
        }
    }
    fail "$port: no place on its strip"
}

# Tracks of one channel. Segments whose pins all come from below take the
# lowest tracks, those whose pins all come from above the highest, and the
# rest lie between, so that a stub from below never crosses one from above,
# with a spare line between two bands.
# A mirrored pair of segments shares one track. Returns segment index -> track
# and the count of tracks.
proc cacimo::block::tracks {segments} {
    variable stub
    set clear 300
    set groups {}
    set taken {}
    set count [llength $segments]
    for {set i 0} {$i < $count} {incr i} {
        if {$i in $taken} continue
        set s [lindex $segments $i]
        set group [list $i]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set t [lindex $segments $j]
            if {$j ni $taken && [dict get $t mirror] eq [dict get $s net]
                    && [dict get $t x0] == -[dict get $s x1] && [dict get $t x1] == -[dict get $s x0]
                    && min([dict get $s x1], [dict get $t x1]) + $stub + $clear < max([dict get $s x0], [dict get $t x0])} {
                lappend group $j
                lappend taken $j
                break
            }
        }
        set up [dict get $s up]
        set down [dict get $s down]
        set band [expr {$up && !$down ? 0 : (!$up && $down ? 2 : 1)}]
        lappend groups [list $band [dict get $s x0] [dict get $s net] $group [dict get $s lines]]
    }
    set groups [lsort -index 2 $groups]
    set groups [lsort -integer -index 1 $groups]
    set groups [lsort -integer -index 0 $groups]

    set assigned [dict create]
    set base 0
    foreach band {0 1 2} {
        set lines {}
        foreach g $groups {
            lassign $g b x0 net members width
            if {$b != $band} continue
            set line 0
            while 1 {
                set free 1
                foreach m $members {
                    set s [lindex $segments $m]
                    for {set k $line} {$k < $line + $width} {incr k} {
                        foreach other [lindex $lines $k] {
                            if {[dict get $s x0] - $stub - $clear < [dict get $other x1] && [dict get $other x0] < [dict get $s x1] + $stub + $clear} {
                                set free 0
                            }
                        }
                    }
                }
                if {$free} break
                incr line
            }
            while {[llength $lines] < $line + $width} { lappend lines {} }
            foreach m $members {
                for {set k $line} {$k < $line + $width} {incr k} {
                    lset lines $k [concat [lindex $lines $k] [list [lindex $segments $m]]]
                }
                dict set assigned $m [expr {$base + $line}]
            }
        }
        # A spare line between bands keeps the end of a stub from below clear
        # of the end of one from above on the next line
        if {[llength $lines]} {
            incr base [expr {[llength $lines] + 1}]
        }
    }
    if {$base} {
        incr base -1
    }
    list $assigned $base
}

# Lay out a block from its floorplan dict. `load_cell` returns the parsed
# .mag of a cell, and `net_of` names the net of a cell's spine. Returns a dict
# of instances (cell and placement), paint (layer -> rects), labels, ports and
# the axis, all in nm.
proc cacimo::block::layout {spec load_cell net_of} {
    variable stub
    variable track
    variable pitch
    variable trunk_pitch
    variable margin
    variable edge_margin
    variable strap
    variable strap_gap

    lassign [schematic [dict get $spec schematic]] portlist instances
    set cellof [dict create]
    set netsof [dict create]
    foreach {instance cellname nets} $instances {
        dict set cellof $instance $cellname
        dict set netsof $instance $nets
    }
    set side [dict create]
    set twin [dict create]
    foreach {p n} [dict get $spec halves] {
        dict set side $p left
        dict set side $n right
        dict set twin $p $n
        dict set twin $n $p
    }
    set cells [dict create]
    foreach cellname [lsort -unique [dict values $cellof]] {
        dict set cells $cellname [describe $cellname [{*}$load_cell $cellname] $net_of]
    }
    lassign [rows_in_x $spec $cells $cellof] rows widest centred

    # Pins, with the channel each enters: channel k lies under row k
    set pins {}
    set index 0
    foreach items $rows {
        foreach item $items {
            lassign $item instance x flip
            set cell [dict get $cells [dict get $cellof $instance]]
            set placement [place $cell $x 0 $flip]
            lappend pins {*}[pins_of $instance $cell $placement [dict get $netsof $instance] $index \
                [expr {$instance in $centred}] $side [getdef $spec pins $instance {}] \
                [getdef $spec edge $instance {}]]
        }
        incr index
    }
    set rowcount [llength $rows]
    set pins [lmap pin $pins {
        dict set pin channel [expr {[dict get $pin row] + ([dict get $pin way] eq "up")}]
    }]
    set bynet [dict create]
    foreach pin $pins {
        dict lappend bynet [dict get $pin net] $pin
    }
    set blockports [dict keys $portlist]
    foreach port $blockports {
        if {![dict exists $bynet $port]} {
            fail "port $port reaches no pin of any instance"
        }
    }

    # Trunk sides of every net that reaches two channels, a side edge or a strap
    set sides [getdef $spec sides {}]
    set trunks [dict create]
    dict for {net list} $bynet {
        set channels [lsort -unique [lmap pin $list {
            if {[dict get $pin edge] ne ""} continue
            dict get $pin channel
        }]]
        if {[llength $channels] < 2 && ![dict exists $sides $net] && $net ni {vdd vss}} {
            continue
        }
        if {[dict exists $side $net]} {
            dict set trunks $net [list [dict get $side $net]]
            continue
        }
        set want {}
        if {[dict exists $sides $net]} {
            lappend want [dict get $sides $net]
        }
        foreach pin $list {
            if {[dict get $pin x] <= 0} { lappend want left }
            if {[dict get $pin x] >= 0} { lappend want right }
        }
        if {$net in {vdd vss}} {
            set want {left right}
        }
        dict set trunks $net [lsort -unique $want]
    }

    # Trunk columns, from the rows outwards: the halves' nets, twins on
    # mirrored columns, then shared nets, then vss and vdd
    set order {}
    foreach {p n} [dict get $spec halves] {
        if {[dict exists $trunks $p] || [dict exists $trunks $n]} {
            lappend order $p
        }
    }
    foreach net [lsort [dict keys $trunks]] {
        if {![dict exists $side $net] && $net ni {vss vdd}} {
            lappend order $net
        }
    }
    lappend order vss vdd
    set gap [expr {round([dict get $spec gap] * 1000)}]
    set inner [expr {($widest / 2 + 2 * $gap + 4) / 5 * 5}]
    set trunkx [dict create]
    set slot 0
    foreach net $order {
        set x [expr {$inner + $slot * $trunk_pitch + $stub / 2}]
        if {[dict exists $side $net]} {
            dict set trunkx $net,[dict get $side $net] [expr {[dict get $side $net] eq "left" ? -$x : $x}]
            set other [dict get $twin $net]
            dict set trunkx $other,[dict get $side $other] [expr {[dict get $side $other] eq "left" ? -$x : $x}]
        } else {
            foreach s [dict get $trunks $net] {
                dict set trunkx $net,$s [expr {$s eq "left" ? -$x : $x}]
            }
        }
        incr slot
    }
    set outer [expr {$inner + $slot * $trunk_pitch + $edge_margin}]

    # Segments: for each net and channel, one per trunk side joining the pins
    # of that side to the trunk, or one across both trunks where a pin sits on
    # the axis or the two sides have no other join
    set segments [dict create]
    dict for {net list} $bynet {
        set bychannel [dict create]
        foreach pin $list {
            if {[dict get $pin edge] eq ""} {
                dict lappend bychannel [dict get $pin channel] $pin
            }
        }
        set joined [expr {$net in {vdd vss}}]
        set edged 0
        foreach channel [lsort -integer [dict keys $bychannel]] {
            set group [dict get $bychannel $channel]
            set parts {}
            set ends [getdef $trunks $net {}]
            if {![llength $ends]} {
                lappend parts [list $group {}]
            } elseif {[llength $ends] == 1} {
                lappend parts [list $group [list [dict get $trunkx $net,$ends]]]
            } else {
                set onaxis [llength [lmap pin $group {expr {[dict get $pin x] == 0 ? 1 : [continue]}}]]
                if {$onaxis || !$joined} {
                    lappend parts [list $group [list [dict get $trunkx $net,left] [dict get $trunkx $net,right]]]
                    set joined 1
                } else {
                    foreach s {left right} {
                        set mine [lmap pin $group {
                            expr {(($s eq "left") == ([dict get $pin x] < 0)) ? $pin : [continue]}
                        }]
                        if {[llength $mine]} {
                            lappend parts [list $mine [list [dict get $trunkx $net,$s]]]
                        }
                    }
                }
            }
            foreach part $parts {
                lassign $part group xs
                set up 0
                set down 0
                foreach pin $group {
                    lappend xs [dict get $pin x]
                    if {[dict get $pin way] eq "up"} { set up 1 } else { set down 1 }
                }
                set x0 [tcl::mathfunc::min {*}$xs]
                set x1 [tcl::mathfunc::max {*}$xs]
                set edge ""
                if {[dict exists $sides $net] && !$edged} {
                    if {[dict get $sides $net] eq "left"} {
                        set x0 [expr {-$outer}]
                    } else {
                        set x1 $outer
                    }
                    set edge [dict get $sides $net]
                    set edged 1
                }
                set mirror [expr {[dict exists $twin $net] ? [dict get $twin $net] : $net}]
                dict lappend segments $channel [dict create net $net mirror $mirror x0 $x0 x1 $x1 \
                    pins $group up $up down $down edge $edge lines [getdef $spec wide $net 1]]
            }
        }
        if {[llength [getdef $trunks $net {}]] == 2 && !$joined} {
            fail "$net: trunks on both sides and no channel to join them"
        }
    }

    # Channel heights, then rows and tracks in y
    set heights [dict create]
    set trackof [dict create]
    for {set channel 0} {$channel <= $rowcount} {incr channel} {
        lassign [tracks [getdef $segments $channel {}]] assigned count
        dict set trackof $channel $assigned
        dict set heights $channel [expr {2 * $margin + $count * $pitch}]
    }
    set y [expr {$strap + $strap_gap}]
    set channely [dict create]
    set rowy {}
    for {set row 0} {$row < $rowcount} {incr row} {
        dict set channely $row $y
        incr y [dict get $heights $row]
        lappend rowy $y
        set tallest 0
        foreach item [lindex $rows $row] {
            set tallest [expr {max($tallest, [lindex [size [dict get $cells [dict get $cellof [lindex $item 0]]]] 1])}]
        }
        incr y $tallest
    }
    dict set channely $rowcount $y
    incr y [dict get $heights $rowcount]
    set top [expr {$y + $strap_gap + $strap}]

    # Instances, now in y
    set placed [dict create]
    set row 0
    foreach items $rows {
        foreach item $items {
            lassign $item instance x flip
            set cell [dict get $cells [dict get $cellof $instance]]
            dict set placed $instance [list [dict get $cellof $instance] [place $cell $x [lindex $rowy $row] $flip] \
                [dict get $cell bbox]]
        }
        incr row
    }

    # Paint
    set paint [dict create metal2 {} metal3 {} via1 {} via2 {}]
    set owner {}
    set labels {}
    set trunkys [dict create]
    set half [expr {$stub / 2}]
    set halftrack [expr {$track / 2}]
    dict for {channel list} $segments {
        set assigned [dict get $trackof $channel]
        set i 0
        foreach s $list {
            set ty [track_y $channely $channel [dict get $assigned $i]]
            set tys {}
            for {set k 0} {$k < [dict get $s lines]} {incr k} {
                lappend tys [expr {$ty + $k * $pitch}]
            }
            set net [dict get $s net]
            set x0 [dict get $s x0]
            set x1 [dict get $s x1]
            set m2x0 [expr {[dict get $s edge] eq "left" ? -$outer : $x0 - 200}]
            set m2x1 [expr {[dict get $s edge] eq "right" ? $outer : $x1 + 200}]
            set r [list $m2x0 [expr {$ty - $halftrack}] $m2x1 [expr {[lindex $tys end] + $halftrack}]]
            dict lappend paint metal2 $r
            lappend owner [list metal2 $net $r]
            if {[dict get $s edge] ne ""} {
                set at [expr {[dict get $s edge] eq "left" ? -$outer : $outer - 600}]
                lappend labels [list $net metal2 [list $at [expr {$ty - $halftrack}] [expr {$at + 600}] [expr {$ty + $halftrack}]] port]
            } elseif {![llength [lsearch -all -index 0 $labels $net]]} {
                lappend labels [list $net metal2 $r inner]
            }
            foreach s2 [dict keys $trunkx $net,*] {
                set tx [dict get $trunkx $s2]
                if {$tx >= $x0 && $tx <= $x1} {
                    foreach y $tys {
                        dict lappend paint via2 [square $tx $y 140]
                        dict lappend trunkys $s2 $y
                    }
                }
            }
            foreach pin [dict get $s pins] {
                set f [lindex $rowy [dict get $pin row]]
                lappend pinpaint [list $pin $tys $f]
            }
            incr i
        }
    }

    # Stubs from every pin to its track, and the edge legs
    set edgey [dict create bottom [expr {[dict get $channely 0] + 350}] \
        top [expr {[dict get $channely $rowcount] + [dict get $heights $rowcount] - 350}]]
    foreach pin $pins {
        if {[dict get $pin edge] ne ""} {
            lappend pinpaint [list $pin [list [dict get $edgey [dict get $pin edge]]] [lindex $rowy [dict get $pin row]]]
        }
    }
    foreach entry $pinpaint {
        lassign $entry pin tys f
        set ty [expr {[dict get $pin way] eq "up" ? [lindex $tys end] : [lindex $tys 0]}]
        set net [dict get $pin net]
        set x [dict get $pin x]
        lassign [dict get $pin rect] rx0 ry0 rx1 ry1
        set ry0 [expr {$ry0 + $f}]
        set ry1 [expr {$ry1 + $f}]
        set up [expr {[dict get $pin way] eq "up"}]
        switch -- [dict get $pin kind] {
            spine {
                set from [expr {$up ? $ry1 - 100 : $ry0 + 100}]
            }
            strip {
                set sy [expr {($ry0 + $ry1) / 2}]
                dict lappend paint via2 [square $x $sy 140]
                set from [expr {$up ? $sy - 220 : $sy + 220}]
            }
            ring {
                set ry [expr {($ry0 + $ry1) / 2}]
                dict lappend paint via1 [square $x $ry 130]
                # The pad runs past both vias far enough for their metal2 enclosure
                if {$up} {
                    set vy [expr {$ry1 + 200}]
                    set r [list [expr {$x - 150}] [expr {$ry - 170}] [expr {$x + 150}] [expr {$vy + 190}]]
                } else {
                    set vy [expr {$ry0 - 200}]
                    set r [list [expr {$x - 150}] [expr {$vy - 190}] [expr {$x + 150}] [expr {$ry + 170}]]
                }
                dict lappend paint metal2 $r
                lappend owner [list metal2 $net $r]
                dict lappend paint via2 [square $x $vy 140]
                set from [expr {$up ? $vy - 220 : $vy + 220}]
            }
        }
        set to [expr {$up ? $ty + 220 : $ty - 220}]
        if {abs($to - $from) < 600} {
            set to [expr {$up ? $from + 600 : $from - 600}]
        }
        set r [list [expr {$x - $half}] [expr {min($from, $to)}] [expr {$x + $half}] [expr {max($from, $to)}]]
        dict lappend paint metal3 $r
        lappend owner [list metal3 $net $r]
        foreach y $tys {
            dict lappend paint via2 [square $x $y 140]
        }
        if {[dict get $pin edge] ne ""} {
            if {$up} {
                set r [list [expr {$x - 150}] [expr {$ty - 200}] [expr {$x + 150}] $top]
                set l [list [expr {$x - 150}] [expr {$top - 300}] [expr {$x + 150}] $top]
            } else {
                set r [list [expr {$x - 150}] 0 [expr {$x + 150}] [expr {$ty + 200}]]
                set l [list [expr {$x - 150}] 0 [expr {$x + 150}] 300]
            }
            dict lappend paint metal2 $r
            lappend owner [list metal2 $net $r]
            lappend labels [list $net metal2 $l port]
        }
    }

    # Trunks, and the straps that vss and vdd trunks run into
    dict for {key ys} $trunkys {
        lassign [split $key ,] net s
        set x [dict get $trunkx $key]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 220}]
        set y1 [expr {max([tcl::mathfunc::max {*}$ys] + 220, $y0 + 600)}]
        if {$net eq "vss"} { set y0 [expr {$strap / 2}] }
        if {$net eq "vdd"} { set y1 [expr {$top - $strap / 2}] }
        set r [list [expr {$x - $half}] $y0 [expr {$x + $half}] $y1]
        dict lappend paint metal3 $r
        lappend owner [list metal3 $net $r]
    }
    foreach {net r} [list vss [list -$outer 0 $outer $strap] vdd [list -$outer [expr {$top - $strap}] $outer $top]] {
        dict lappend paint metal3 $r
        lappend owner [list metal3 $net $r]
        lappend labels [list $net metal3 $r port]
    }

    # Two stubs of one net that land on one track closer than the metal3
    # spacing are joined by a metal3 patch there, and share one via where
    # two would stand closer than a via2 pitch
    set kept {}
    foreach v [lsort -unique [dict get $paint via2]] {
        lassign $v x0 y0 x1 y1
        set near [lsearch -all -inline -index 1 $kept $y0]
        set merged 0
        foreach k $near {
            set apart [expr {abs([lindex $k 0] - $x0)}]
            if {$apart < 700} {
                set lo [expr {min([lindex $k 0], $x0) + 140}]
                set hi [expr {max([lindex $k 0], $x0) + 140}]
                dict lappend paint metal3 [list [expr {$lo - 200}] [expr {$y0 + 140 - 220}] [expr {$hi + 200}] [expr {$y0 + 140 + 220}]]
            }
            if {$apart < 400} {
                set merged 1
            }
        }
        if {!$merged} {
            lappend kept $v
        }
    }
    dict set paint via2 $kept

    clearances $owner
    dict create instances $placed paint $paint labels $labels ports $blockports \
        axis [expr {round([dict get $spec axis] * 1000)}]
}

# Middle of a line of tracks in a channel
proc cacimo::block::track_y {channely channel line} {
    variable margin
    variable pitch
    expr {[dict get $channely $channel] + $margin + $line * $pitch + $pitch / 2}
}

proc cacimo::block::square {x y half} {
    list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# The router's own metal, net against net; cells are left to DRC
proc cacimo::block::clearances {owner} {
    set space [dict create metal2 140 metal3 300]
    set count [llength $owner]
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $owner $i] layer net a
        lassign $a ax0 ay0 ax1 ay1
        set s [dict get $space $layer]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $owner $j] layer2 net2 b
            if {$layer2 ne $layer || $net2 eq $net} continue
            lassign $b bx0 by0 bx1 by1
            if {$ax0 - $s < $bx1 && $bx0 < $ax1 + $s && $ay0 - $s < $by1 && $by0 < $ay1 + $s} {
                fail "$layer of $net at [join $a { }] is closer than $s nm to $net2 at [join $b { }]"
            }
        }
    }
}

# A rectangle in nm about the axis, in Magic's 5 nm units in the cell
proc cacimo::block::units {rect axis} {
    lassign $rect x0 y0 x1 y1
    format "%d %d %d %d" [expr {($x0 + $axis) / 5}] [expr {$y0 / 5}] [expr {($x1 + $axis) / 5}] [expr {$y1 / 5}]
}

# Write the block's .mag: paint, instances, labels and ports, in Magic's
# 5 nm units with a fixed timestamp
proc cacimo::block::write_mag {name layout path} {
    set axis [dict get $layout axis]
    set lines [list magic "tech sky130A" "magscale 1 2" "timestamp 0"]
    foreach layer {metal2 metal3 via1 via2} {
        set list [lsort -unique [dict get $layout paint $layer]]
        if {![llength $list]} continue
        lappend lines "<< $layer >>"
        foreach r $list {
            lappend lines "rect [units $r $axis]"
        }
    }
    dict for {instance value} [dict get $layout instances] {
        lassign $value cell placement bbox
        lassign $placement a c f
        lappend lines "use $cell  $instance" "timestamp 0" \
            "transform $a 0 [expr {($c + $axis) / 5}] 0 1 [expr {$f / 5}]" \
            "box [join [lmap v $bbox {expr {$v / 5}}] { }]"
    }
    lappend lines "<< labels >>"
    set ports [dict get $layout ports]
    set seen {}
    foreach label [dict get $layout labels] {
        lassign $label net layer r kind
        set index [lsearch -exact $ports $net]
        if {$index >= 0 && ($kind ne "port" || $net in $seen)} continue
        lappend lines "rlabel $layer [units $r $axis] 0 $net"
        if {$index >= 0} {
            lappend lines "port [expr {$index + 1}] nsew"
            lappend seen $net
        }
    }
    foreach port $ports {
        if {$port ni $seen} {
            fail "port $port has no label at an edge"
        }
    }
    lappend lines "<< end >>"
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}
