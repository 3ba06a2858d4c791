# Block layout check, run by make check in plain tclsh

# Layers the top cell may paint. Everything else belongs to the signed-off
# cells, and met4 and met5 stay free for the tile that routes over the block.
set routing {metal1 metal2 metal3 via1 via2}

# Sections of CACIMO_ARGS after the block path and the axis in nm
set sections {centred pairs cells}

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# CACIMO_ARGS is one flat list:
#   PATH AXIS centred INSTANCE... pairs P N... cells CELL...
proc read_arguments {words} {
    if {[llength $words] < 2} {
        error "CACIMO_ARGS holds no block path and axis"
    }
    lassign $words path axis
    set lists [dict create]
    set current ""
    foreach word [lrange $words 2 end] {
        if {$word in $::sections} {
            set due [lindex $::sections [dict size $lists]]
            if {$word ne $due} {
                error "CACIMO_ARGS has '$word' where '$due' is due"
            }
            dict set lists $word {}
            set current $word
        } elseif {$current eq ""} {
            error "CACIMO_ARGS has '$word' before 'centred'"
        } else {
            dict lappend lists $current $word
        }
    }
    if {[dict size $lists] < [llength $::sections]} {
        error "CACIMO_ARGS has no '[lindex $::sections [dict size $lists]]' list"
    }

    if {![regexp {^-?\d+$} $axis] || $axis % 5} {
        error "axis '$axis' is not a whole number of nm on the 5 nm grid"
    }
    foreach section $::sections {
        if {[llength [dict get $lists $section]] == 0} {
            error "CACIMO_ARGS names no $section"
        }
    }
    if {[llength [dict get $lists pairs]] % 2} {
        error "CACIMO_ARGS pairs '[dict get $lists pairs]' is not a list of p and n instances"
    }
    set named [concat [dict get $lists centred] [dict get $lists pairs]]
    foreach name $named {
        if {[llength [lsearch -all -exact $named $name]] > 1} {
            error "CACIMO_ARGS names the instance $name twice"
        }
    }
    dict create path $path axis [expr {$axis / 5}] {*}$lists
}

# Paint layers and uses of a block .mag, in 5 nm units. A use holds its cell,
# its transform {a b c d e f} and its box in the cell's own coordinates.
proc read_block {text} {
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] ne "magic" || [lindex $lines end] ne "<< end >>"} {
        error "not a complete .mag file"
    }
    set scale {1 1}
    set section ""
    set use ""
    set paint [dict create]
    set uses [dict create]
    foreach line [lrange $lines 1 end-1] {
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            set use ""
            if {$section ni {labels properties checkpaint}} {
                dict incr paint $section 0
            }
            continue
        }
        set fits 1
        switch -regexp -matchvar match -- $line {
            {^tech (\S+)$} {
                if {[lindex $match 1] ne "sky130A"} { error "technology [lindex $match 1], not sky130A" }
            }
            {^magscale (\d+) (\d+)$} { set scale [lrange $match 1 2] }
            {^timestamp -?\d+$} {}
            {^rect -?\d+ -?\d+ -?\d+ -?\d+$} {
                set fits [expr {$use eq "" && $section ni {"" labels properties}}]
                if {$fits && $section ne "checkpaint"} {
                    dict incr paint $section
                }
            }
            {^use (\S+) +(\S+)(?: +\S+)?$} {
                lassign $match -> cell use
                if {[dict exists $uses $use]} {
                    error "holds two uses named $use"
                }
                dict set uses $use [dict create cell $cell]
                set section ""
            }
            {^array } {
                if {$use ne ""} { error "instance $use is an array" }
                set fits 0
            }
            {^transform (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} {
                set fits [expr {$use ne "" && ![dict exists $uses $use transform]}]
                if {$fits} {
                    lassign [lrange $match 1 end] a b c d e f
                    if {$a * $a + $b * $b != 1 || $d * $d + $e * $e != 1 || $a * $d + $b * $e != 0} {
                        error "instance $use has the transform '[lrange $match 1 end]', not a Manhattan one"
                    }
                    dict set uses $use transform [lrange $match 1 end]
                }
            }
            {^box (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} {
                set fits [expr {$use ne "" && ![dict exists $uses $use box]}]
                if {$fits} {
                    lassign [lrange $match 1 end] x0 y0 x1 y1
                    if {$x0 > $x1 || $y0 > $y1} {
                        error "instance $use has the box '[lrange $match 1 end]', which is inside out"
                    }
                    dict set uses $use box [lrange $match 1 end]
                }
            }
            {^rlabel \S+ (?:s )?-?\d+ -?\d+ -?\d+ -?\d+ -?\d+ \S+$} -
            {^flabel \S+ (?:s )?-?\d+ -?\d+ -?\d+ -?\d+ .* \S+$} -
            {^port \d+ \S+$} {
                set fits [expr {$use eq "" && $section eq "labels"}]
            }
            {^string \S+ } {
                set fits [expr {$use eq "" && $section eq "properties"}]
            }
            default { set fits 0 }
        }
        if {!$fits} {
            error "cannot read the line '$line'"
        }
    }

    dict for {name use} $uses {
        foreach key {transform box} {
            if {![dict exists $use $key]} {
                error "instance $name has no $key"
            }
        }
    }

    # Without magscale a unit is a lambda (10 nm); the check works in 5 nm
    lassign $scale numerator denominator
    if {$denominator == 0 || (2 * $numerator) % $denominator} {
        error "magscale $numerator $denominator puts coordinates off the 5 nm grid"
    }
    set factor [expr {2 * $numerator / $denominator}]
    dict for {name use} $uses {
        lassign [dict get $use transform] a b c d e f
        dict set uses $name transform [list $a $b [expr {$c * $factor}] $d $e [expr {$f * $factor}]]
        dict set uses $name box [lmap v [dict get $use box] {expr {$v * $factor}}]
    }
    dict create paint $paint uses $uses
}

# Box of a use in the block's coordinates
proc placed {use} {
    lassign [dict get $use transform] a b c d e f
    lassign [dict get $use box] x0 y0 x1 y1
    set xs {}
    set ys {}
    foreach {x y} [list $x0 $y0 $x0 $y1 $x1 $y0 $x1 $y1] {
        lappend xs [expr {$a * $x + $b * $y + $c}]
        lappend ys [expr {$d * $x + $e * $y + $f}]
    }
    list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]
}

# A length given in halves of the 5 nm unit, in nm without its sign
proc nm {halves} {
    set tenths [expr {abs($halves) * 25}]
    if {$tenths % 10} {
        return [expr {$tenths / 10}].5
    }
    return [expr {$tenths / 10}]
}

# A signed length in 5 nm units, in nm
proc signed_nm {units} {
    expr {$units * 5}
}

# Returns a list of {invariant ok detail}
proc check_block {request block} {
    set axis [dict get $request axis]
    set uses [dict get $block uses]
    set at "x = [signed_nm $axis] nm"

    set absent {}
    foreach name [concat [dict get $request centred] [dict get $request pairs]] {
        if {![dict exists $uses $name]} {
            lappend absent $name
        }
    }
    if {[llength $absent]} {
        error "holds no instance [join $absent {, }]"
    }
    set results {}

    # Paint of the top cell
    set painted [dict keys [dict get $block paint]]
    set foreign [lmap layer $painted {expr {$layer in $::routing ? [continue] : $layer}}]
    if {[llength $foreign]} {
        lappend results [list paint 0 "the top cell paints [join $foreign {, }], outside [join $::routing {, }]"]
    } elseif {[llength $painted]} {
        lappend results [list paint 1 "the top cell paints only [join $painted {, }]"]
    } else {
        lappend results [list paint 1 "the top cell paints nothing"]
    }

    # Centred instances
    set problems {}
    foreach name [dict get $request centred] {
        lassign [placed [dict get $uses $name]] x0 y0 x1 y1
        set halves [expr {$x0 + $x1 - 2 * $axis}]
        if {$halves} {
            set side [expr {$halves > 0 ? "right" : "left"}]
            lappend problems "$name is centred [nm $halves] nm $side of the axis"
        }
    }
    if {[llength $problems]} {
        lappend results [list centred 0 [join $problems {; }]]
    } else {
        lappend results [list centred 1 "[join [dict get $request centred] {, }] centred on $at"]
    }

    # Pairs mirrored about the axis, p on the left
    set problems {}
    foreach {p n} [dict get $request pairs] {
        set usep [dict get $uses $p]
        set usen [dict get $uses $n]
        set cellp [dict get $usep cell]
        set celln [dict get $usen cell]
        if {$cellp ne $celln} {
            lappend problems "pair $p $n: $p is $cellp and $n is $celln"
            continue
        }
        if {[dict get $usep box] ne [dict get $usen box]} {
            lappend problems "pair $p $n: the two uses give $cellp different boxes"
            continue
        }
        lassign [dict get $usep transform] ap bp cp dp ep fp
        lassign [dict get $usen transform] an bn cn dn en fn
        if {$ap != -$an || $bp != -$bn || $dp != $dn || $ep != $en} {
            lappend problems "pair $p $n: $p is turned '$ap $bp $dp $ep', not '[expr {-$an}] [expr {-$bn}] $dn $en' as the mirror image of $n"
        } else {
            set dx [expr {$cp - (2 * $axis - $cn)}]
            set dy [expr {$fp - $fn}]
            if {$dx || $dy} {
                lappend problems "pair $p $n: $p is off the mirror image of $n by dx = [signed_nm $dx] nm, dy = [signed_nm $dy] nm"
            }
        }
        set reach [expr {[lindex [placed $usep] 2] - $axis}]
        if {$reach > 0} {
            lappend problems "pair $p $n: $p reaches [signed_nm $reach] nm right of the axis"
        }
    }
    if {[llength $problems]} {
        lappend results [list mirrored 0 [join $problems {; }]]
    } else {
        set count [expr {[llength [dict get $request pairs]] / 2}]
        lappend results [list mirrored 1 "$count [expr {$count == 1 ? {pair mirrors} : {pairs mirror}}] about $at, p on the left"]
    }

    # Cells that the cell check reads
    set users [dict create]
    dict for {name use} $uses {
        dict lappend users [dict get $use cell] $name
    }
    set problems {}
    dict for {cell names} $users {
        if {$cell ni [dict get $request cells]} {
            lappend problems "$cell ([join $names {, }])"
        }
    }
    if {[llength $problems]} {
        lappend results [list cells 0 "[join $problems {, }] not among the checked cells"]
    } else {
        lappend results [list cells 1 "[join [dict keys $users] {, }] among the checked cells"]
    }
    return $results
}

if {[catch {
    if {![info exists ::env(CACIMO_ARGS)]} {
        error "CACIMO_ARGS is not set"
    }
    read_arguments $::env(CACIMO_ARGS)
} request]} {
    puts "block check: FAIL [lindex [split $request \n] 0]"
    exit 1
}

set path [dict get $request path]
set name [file rootname [file tail $path]]
if {[catch {
    if {![file isfile $path] || ![file readable $path]} {
        error "no readable file $path"
    }
    check_block $request [read_block [read_file $path]]
} results]} {
    puts "$name layout: FAIL [lindex [split $results \n] 0]"
    exit 1
}

set failed 0
foreach result $results {
    lassign $result invariant ok detail
    puts "$name $invariant: [expr {$ok ? {pass} : {FAIL}}] $detail"
    if {!$ok} {
        incr failed
    }
}
exit [expr {$failed > 0}]
