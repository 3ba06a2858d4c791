# Writes the committed cases of the block check in tests/cases/block/
#   tclsh tests/cases/block/make_cases.tcl [FOLDER]
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]

# A folder argument lets the tests compare a fresh set
set outdir $here
if {[llength $argv]} {
    set outdir [file normalize [lindex $argv 0]]
}
file mkdir $outdir
foreach old [glob -nocomplain -directory $outdir *.mag] {
    file delete $old
}

source [file join $root tests helpers.tcl]

# Bounding box of a committed cell as Magic writes it into a use: paint and
# labels, in the cell's own units
proc cell_box {cell} {
    set xs {}
    set ys {}
    set section ""
    foreach line [split [read_file [file join $::root mag $cell.mag]] \n] {
        regexp {^<< (\S+) >>$} $line -> section
        if {$section ne "checkpaint" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            lappend xs $x0 $x1
            lappend ys $y0 $y1
        } elseif {[regexp {^rlabel \S+ (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) } $line -> x0 y0 x1 y1]} {
            lappend xs $x0 $x1
            lappend ys $y0 $y1
        }
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}
set boxes [dict create mirror_n [cell_box mirror_n] fet_n [cell_box fet_n]]

# Routing of the block on the layers it may paint
set paint {
    metal1 {{-800 -100 800 0}}
    via1 {{-40 -80 40 -20}}
    metal2 {{-800 -200 -700 2500} {700 -200 800 2500}}
    via2 {{-780 2400 -720 2460}}
    metal3 {{-1000 2400 1000 2500}}
}
set labels {
    rlabel metal3 -1000 2400 1000 2500 0 vss
    port 1 nsew
    rlabel metal2 700 -200 800 -100 0 iinn
}

# Fet_n xf centred on x = 0, mirror_n xp and xn mirrored, and one bias fet_n
# left of the axis that the arguments do not name
set uses {
    xf {fet_n {1 0 -585 0 1 58}}
    xp {mirror_n {-1 0 -858 0 1 2000}}
    xn {mirror_n {1 0 858 0 1 2000}}
    xbias {fet_n {1 0 -3000 0 1 -2000}}
}

proc labels_text {labels} {
    set text ""
    while {[llength $labels]} {
        if {[lindex $labels 0] eq "port"} {
            append text "port [lindex $labels 1] [lindex $labels 2]\n"
            set labels [lrange $labels 3 end]
        } else {
            append text "[join [lrange $labels 0 7]]\n"
            set labels [lrange $labels 8 end]
        }
    }
    return $text
}

proc block {uses {paint {}} {labels {}}} {
    set text "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
    dict for {layer rects} $paint {
        append text "<< $layer >>\n"
        foreach rect $rects {
            append text "rect $rect\n"
        }
    }
    dict for {name use} $uses {
        lassign $use cell transform
        append text "use $cell  $name\ntimestamp 0\ntransform $transform\nbox [dict get $::boxes $cell]\n"
    }
    if {[llength $labels]} {
        append text "<< labels >>\n" [labels_text $labels]
    }
    append text "<< end >>\n"
}

proc write {case text} {
    write_file [file join $::outdir $case.mag] $text
}

proc with {uses args} {
    set copy $uses
    foreach {name use} $args {
        dict set copy $name $use
    }
    return $copy
}

set base [block $uses $paint $labels]
write on_axis $base

# Centred instance 5 nm off either way
write centred_east_5 [block [with $uses xf {fet_n {1 0 -584 0 1 58}}] $paint $labels]
write centred_west_5 [block [with $uses xf {fet_n {1 0 -586 0 1 58}}] $paint $labels]

# One instance of the pair 5 nm off
write pair_p_east_5 [block [with $uses xp {mirror_n {-1 0 -857 0 1 2000}}] $paint $labels]
write pair_n_west_5 [block [with $uses xn {mirror_n {1 0 857 0 1 2000}}] $paint $labels]
write pair_n_north_5 [block [with $uses xn {mirror_n {1 0 858 0 1 2001}}] $paint $labels]

# The p instance right of the axis, an exact mirror image of n
write pair_swapped [block [with $uses xp {mirror_n {1 0 858 0 1 2000}} xn {mirror_n {-1 0 -858 0 1 2000}}] $paint $labels]

# The p instance touching the axis, and reaching 5 nm past it
write pair_touching [block [with $uses xp {mirror_n {-1 0 -658 0 1 2000}} xn {mirror_n {1 0 658 0 1 2000}}] $paint $labels]
write pair_across_5 [block [with $uses xp {mirror_n {-1 0 -657 0 1 2000}} xn {mirror_n {1 0 657 0 1 2000}}] $paint $labels]

# The p instance left of the axis but not turned
write pair_unturned [block [with $uses xp {mirror_n {1 0 -6972 0 1 2000}}] $paint $labels]

# Two different cells as a pair
write pair_cells [block [with $uses xp {fet_n {-1 0 -858 0 1 2000}}] $paint $labels]

# Every instance turned a quarter; passes
write turned [block [with $uses \
    xf {fet_n {0 -1 473 1 0 58}} \
    xp {mirror_n {0 -1 -258 -1 0 2000}} \
    xn {mirror_n {0 1 258 -1 0 2000}}] $paint $labels]

# Everything 1000 nm right, for an axis at x = 1000 nm
write shifted [block [with $uses \
    xf {fet_n {1 0 -385 0 1 58}} \
    xp {mirror_n {-1 0 -658 0 1 2000}} \
    xn {mirror_n {1 0 1058 0 1 2000}} \
    xbias {fet_n {1 0 -2800 0 1 -2000}}] $paint $labels]

# Layers the top cell may not paint
foreach layer {ndiff nwell metal4 via3} {
    write paint_$layer [block $uses [dict merge $paint [list $layer {{2000 -500 2100 -400}}]] $labels]
}

# Files that cannot be read
write garbled_cut [string range $base 0 [expr {[string length $base] / 2}]]
set lines [split $base \n]
write garbled_junk [join [linsert $lines 12 "rect 1 2 3"] \n]
write use_no_transform [join [lsearch -all -inline -not -exact $lines "transform 1 0 858 0 1 2000"] \n]
write use_no_box [join [lreplace $lines [lsearch $lines "use fet_n  xf"]+3 [lsearch $lines "use fet_n  xf"]+3] \n]
