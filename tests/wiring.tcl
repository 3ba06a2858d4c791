# Wiring of each net of a saved cell, counted on metal1 to metal3
#   tclsh tests/wiring.tcl CELL.mag [NET ...]
# Sourced by routing.test for the proc wiring; run alone, it prints a table.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
package require cacimo

# Rectangles in nm of each layer, and the labels as name -> {layer x0 y0 x1 y1}
proc read_layout {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set layers [dict map {layer rects} [dict get [cacimo::inv::read_mag $text] layers] {
        lmap r $rects { lmap v $r { expr {$v * 5} } }
    }]
    set factor 10
    if {[regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator]} {
        set factor [expr {10 * $numerator / $denominator}]
    }
    set labels [dict create]
    foreach {-> layer x0 y0 x1 y1 name} [regexp -all -line -inline \
            {^rlabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) -?\d+ (\S+)$} $text] {
        dict set labels $name [list $layer {*}[lmap v [list $x0 $y0 $x1 $y1] { expr {$v * $factor} }]]
    }
    list $layers $labels
}

proc overlaps {a b} {
    foreach r $a {
        lassign $r a0 b0 a1 b1
        foreach s $b {
            lassign $s c0 d0 c1 d1
            if {$a0 < $c1 && $c0 < $a1 && $b0 < $d1 && $d0 < $b1} { return 1 }
        }
    }
    return 0
}

# Net -> counts of its strips (metal1), tracks (metal2), spines (metal3) and vias
proc wiring {path} {
    lassign [read_layout $path] layers labels
    set planes {m1 {metal1 viali via1} m2 {metal2 via1 via2} m3 {metal3 via2}}

    # Connected pieces of each plane, joined into nets through their vias
    set pieces {}
    dict for {plane names} $planes {
        set rects {}
        foreach name $names {
            if {[dict exists $layers $name]} {
                lappend rects {*}[lmap r [dict get $layers $name] { list $name {*}$r }]
            }
        }
        foreach piece [cacimo::inv::pieces [lmap r $rects { lrange $r 1 end }]] {
            set typed [lmap r $rects { expr {[lrange $r 1 end] in $piece ? $r : [continue]} }]
            lappend pieces [list $plane $typed]
        }
    }
    set net {}
    foreach p $pieces { lappend net "" }
    dict for {name label} $labels {
        set plane [dict get {metal1 m1 metal2 m2 metal3 m3} [lindex $label 0]]
        for {set i 0} {$i < [llength $pieces]} {incr i} {
            lassign [lindex $pieces $i] on typed
            if {$on eq $plane && [overlaps [list [lrange $label 1 end]] [lmap r $typed { lrange $r 1 end }]]} {
                lset net $i $name
            }
        }
    }
    set changed 1
    while {$changed} {
        set changed 0
        for {set i 0} {$i < [llength $pieces]} {incr i} {
            for {set j 0} {$j < [llength $pieces]} {incr j} {
                if {[lindex $net $i] eq "" || [lindex $net $j] ne ""} { continue }
                set vias [lmap r [lindex $pieces $i 1] { expr {[lindex $r 0] in {via1 via2} ? $r : [continue]} }]
                foreach r [lindex $pieces $j 1] {
                    if {$r in $vias} {
                        lset net $j [lindex $net $i]
                        set changed 1
                        break
                    }
                }
            }
        }
    }

    # Counts of every labelled net
    set result [dict create]
    foreach name [dict keys $labels] {
        set counts [dict create strips 0 strip_nm 0 run_nm 0 tracks 0 track_nm 0 \
            spines 0 spine_nm 0 via1 0 via2 0 crossings {}]
        for {set i 0} {$i < [llength $pieces]} {incr i} {
            if {[lindex $net $i] ne $name} { continue }
            lassign [lindex $pieces $i] plane typed
            set rects [lmap r $typed { lrange $r 1 end }]
            lassign [cacimo::inv::bbox $rects] x0 y0 x1 y1

            # Magic may store one via as several rectangles
            foreach {via on} {via1 m1 via2 m2} {
                set cuts [lmap r $typed { expr {[lindex $r 0] eq $via ? [lrange $r 1 end] : [continue]} }]
                if {$plane eq $on && [llength $cuts]} {
                    dict incr counts $via [llength [cacimo::inv::pieces $cuts]]
                }
            }
            switch $plane {
                m1 {
                    # The run is the metal beyond the diffusion contacts
                    set contacts [lmap r $typed { expr {[lindex $r 0] eq "viali" ? [lrange $r 1 end] : [continue]} }]
                    dict incr counts strips
                    dict incr counts strip_nm [expr {$y1 - $y0}]
                    if {[llength $contacts]} {
                        lassign [cacimo::inv::bbox $contacts] -> cy0 -> cy1
                        dict incr counts run_nm [expr {$y1 - $y0 - ($cy1 - $cy0)}]
                    }
                }
                m2 {
                    dict incr counts tracks
                    dict incr counts track_nm [expr {$x1 - $x0}]
                }
                m3 {
                    dict incr counts spines
                    dict incr counts spine_nm [expr {$y1 - $y0}]
                }
            }

            # Crossings with other nets on the plane above or below
            for {set j 0} {$j < [llength $pieces]} {incr j} {
                set other [lindex $net $j]
                lassign [lindex $pieces $j] on theirs
                if {$other in [list $name ""] || "$plane $on" ni {{m1 m2} {m2 m1} {m2 m3} {m3 m2}}} {
                    continue
                }
                if {[overlaps $rects [lmap r $theirs { lrange $r 1 end }]]} {
                    set tally [dict get $counts crossings]
                    dict incr tally "$plane $other $on"
                    dict set counts crossings $tally
                }
            }
        }
        dict set result $name $counts
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set counts [wiring [lindex $argv 0]]
    set nets [lrange $argv 1 end]
    if {![llength $nets]} { set nets [dict keys $counts] }
    set keys {strips strip_nm run_nm tracks track_nm spines spine_nm via1 via2}
    puts [join [concat [list item] $nets] \t]
    foreach key $keys {
        puts [join [concat [list $key] [lmap n $nets { dict get $counts $n $key }]] \t]
    }
    set pairs [lsort -unique [concat {*}[lmap n $nets { dict keys [dict get $counts $n crossings] }]]]
    foreach pair $pairs {
        puts [join [concat [list $pair] [lmap n $nets {
            expr {[dict exists $counts $n crossings $pair] ? [dict get $counts $n crossings $pair] : 0}
        }]] \t]
    }
}
