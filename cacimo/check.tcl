# Cell dicts: reading and checking before anything is drawn

namespace eval cacimo {
    variable keys [dict create \
        fet    {primitive device w l fingers ring} \
        mirror {primitive device w l fingers units ratio pattern dummies ring} \
        sfpair {primitive device w l fingers units pattern dummies ring} \
        rmos_array {primitive device w l fingers units series dummies ring} \
        respair {primitive device w l units dummies ring} \
        res    {primitive device w l units ring} \
        block  {primitive schematic axis gap rows halves wide pins edge sides} \
    ]
}

# Source a dict file in a safe interpreter and return its cells as name -> dict.
proc cacimo::read_cells {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set interp [interp create -safe]
    set code [catch {
        $interp invokehidden source $path
        $interp eval {array get ::cells}
    } result]
    interp delete $interp
    if {$code} {
        error "$path: cannot read: [lindex [split $result \n] 0]"
    }
    if {[llength $result] == 0} {
        error "$path: sets no cells(NAME)"
    }
    set cells [dict create]
    foreach {name value} $result {
        if {[catch {dict size $value}]} {
            error "$path: cells($name) is not a dict"
        }
        dict set cells $name $value
    }
    return $cells
}

proc cacimo::fail {cell key value why} {
    error "$cell: $key = $value $why"
}

# A length in um as an integer number of nm on the 5 nm grid.
# Plain decimals only: Tcl would also take NaN, Inf, hex and octal.
proc cacimo::decimal {value} {
    regexp {^([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value
}

proc cacimo::length_nm {cell key value} {
    variable grid
    if {![decimal $value] || $value <= 0} {
        fail $cell $key $value "is not a positive length in um"
    }
    set nm [expr {$value * 1000.0}]
    set rounded [expr {round($nm)}]
    if {abs($nm - $rounded) > 1e-6 || $rounded % $grid != 0} {
        fail $cell $key $value "is off the $grid nm grid"
    }
    return $rounded
}

proc cacimo::count {cell key value low high} {
    if {![regexp {^(0|[1-9][0-9]{0,5})$} $value] || $value < $low || $value > $high} {
        fail $cell $key $value "is not a whole number from $low to $high"
    }
    return [expr {$value}]
}

# Check one cell dict and return it with lengths in nm (w_nm, l_nm, wout_nm).
proc cacimo::check_cell {cell spec} {
    variable keys
    variable devices

    if {[catch {dict size $spec}]} {
        error "$cell: the cell is not a dict"
    }
    if {![dict exists $spec primitive]} {
        error "$cell: key primitive is missing"
    }
    set primitive [dict get $spec primitive]
    if {![dict exists $keys $primitive]} {
        fail $cell primitive $primitive "is not a known primitive ([join [dict keys $keys] {, }])"
    }
    set wanted [dict get $keys $primitive]
    dict for {key value} $spec {
        if {$key ni $wanted} {
            fail $cell $key $value "is not a key of $primitive"
        }
    }
    foreach key $wanted {
        if {![dict exists $spec $key]} {
            error "$cell: key $key is missing"
        }
    }

    if {$primitive in {respair res}} {
        return [check_resistor $cell $spec]
    }
    if {$primitive eq "block"} {
        return [check_block $cell $spec]
    }

    set device [dict get $spec device]
    if {![dict exists $devices $device]} {
        fail $cell device $device "is not a known device ([join [dict keys $devices] {, }])"
    }
    set model [dict get $devices $device]

    set w [length_nm $cell w [dict get $spec w]]
    set l [length_nm $cell l [dict get $spec l]]
    set um [list apply {{nm} {format %g [expr {$nm / 1000.0}]}}]
    if {$l < [dict get $model lmin] || $l > [dict get $model lmax]} {
        fail $cell l [dict get $spec l] "is outside the model range of $device\
            ([{*}$um [dict get $model lmin]] to [{*}$um [dict get $model lmax]] um)"
    }
    if {$w < [dict get $model wmin] || $w > [dict get $model wmax]} {
        fail $cell w [dict get $spec w] "is outside the range of $device\
            ([{*}$um [dict get $model wmin]] to [{*}$um [dict get $model wmax]] um)"
    }
    set fingers [count $cell fingers [dict get $spec fingers] 1 64]
    set ring [dict get $spec ring]
    if {![regexp {^[a-z][a-z0-9_]*$} $ring]} {
        fail $cell ring $ring "is not a net name"
    }

    set result [dict merge $spec [dict create w_nm $w l_nm $l]]
    if {$primitive eq "mirror"} {
        set result [check_mirror $cell $result]
    } elseif {$primitive eq "sfpair"} {
        set result [check_sfpair $cell $result]
    } elseif {$primitive eq "rmos_array"} {
        set result [check_rmos $cell $result]
    }
    return $result
}

# Rows are centred on their axis, so a unit's width needs a whole 5 nm half
proc cacimo::centred_width {cell spec} {
    if {[dict get $spec w_nm] % 10} {
        fail $cell w [dict get $spec w] "has a half off the 5 nm grid, and units are centred on their row"
    }
}

proc cacimo::check_mirror {cell spec} {
    set w [dict get $spec w_nm]

    centred_width $cell $spec

    set units [count $cell units [dict get $spec units] 1 64]
    set dummies [count $cell dummies [dict get $spec dummies] 1 4]

    set ratio [dict get $spec ratio]
    if {![decimal $ratio]} {
        fail $cell ratio $ratio "is not a number"
    }
    if {$ratio < 1.0} {
        fail $cell ratio $ratio "is below 1"
    }
    set wout [expr {$w * $ratio}]
    set rounded [expr {round($wout)}]
    if {abs($wout - $rounded) > 1e-6 || $rounded % 10} {
        fail $cell ratio $ratio "gives an output unit width of\
            [format %g [expr {$wout / 1000.0}]] um, whose half is off the 5 nm grid"
    }

    set rows [check_pattern $cell [dict get $spec pattern] $units]

    set wmax [dict get [device [dict get $spec device]] wmax]
    if {$rounded > $wmax} {
        fail $cell ratio $ratio "gives an output unit width of\
            [format %g [expr {$rounded / 1000.0}]] um, above the range of [dict get $spec device]"
    }

    dict set spec wout_nm $rounded
    dict set spec rows $rows
    return $spec
}

# Two separate devices interdigitated on a common centroid
proc cacimo::check_sfpair {cell spec} {
    centred_width $cell $spec
    set units [count $cell units [dict get $spec units] 1 64]
    count $cell dummies [dict get $spec dummies] 1 4
    set pattern [dict get $spec pattern]
    set rows [check_pattern $cell $pattern $units]

    # Each device's units stand at most two side by side along a row
    foreach row $rows {
        if {[regexp {A{3,}|B{3,}} $row run]} {
            fail $cell pattern $pattern "puts [string length $run] units of [string index $run 0] side by side,\
                and an interdigitated pair allows two"
        }
    }
    dict set spec rows $rows
    return $spec
}

# A MOSFET resistor: units of one 1.8 V nfet in parallel from a to b, in a
# p-well of their own over deep n-well. Half the units face each way, so both
# ends need an even number of them.
proc cacimo::check_rmos {cell spec} {
    variable devices
    set device [dict get $spec device]
    set wells [dict keys [dict filter $devices script {name model} {expr {[dict get $model tap] eq "psubdiff"}}]]
    if {$device ni $wells} {
        fail $cell device $device "is not a 1.8 V nfet ([join $wells {, }]), which rmos_array sets in a p-well over deep n-well"
    }
    centred_width $cell $spec
    set units [count $cell units [dict get $spec units] 1 64]
    if {$units % 2} {
        fail $cell units $units "is odd, and half the units face each way so that a and b share a centroid"
    }
    set series [count $cell series [dict get $spec series] 1 64]
    if {$series != 1} {
        fail $cell series $series "puts units in series, and rmos_array draws them in parallel"
    }
    count $cell dummies [dict get $spec dummies] 1 4
    set ring [dict get $spec ring]
    if {$ring in {a b g vdd}} {
        fail $cell ring $ring "is already a net of rmos_array (a, b, g and vdd, the deep n-well's)"
    }
    return $spec
}

# Rows of a pattern of A and B, each with `units` of both on a common centroid
proc cacimo::check_pattern {cell pattern units} {
    set rows [split $pattern /]
    set columns [string length [lindex $rows 0]]
    set counts [dict create A 0 B 0]
    set sums [dict create A {0 0} B {0 0}]
    set y 0
    foreach row $rows {
        if {[string length $row] != $columns || $columns == 0} {
            fail $cell pattern $pattern "has rows of unequal or zero length"
        }
        set x 0
        foreach letter [split $row ""] {
            if {$letter ni {A B}} {
                fail $cell pattern $pattern "has the letter '$letter' (only A and B; dummies come from the dummies key)"
            }
            dict incr counts $letter
            lassign [dict get $sums $letter] sx sy
            dict set sums $letter [list [expr {$sx + $x}] [expr {$sy + $y}]]
            incr x
        }
        incr y
    }
    foreach letter {A B} {
        if {[dict get $counts $letter] != $units} {
            fail $cell pattern $pattern "has [dict get $counts $letter] units of $letter, not $units"
        }
    }

    # Equal counts, so equal sums mean equal centroids.
    if {[dict get $sums A] ne [dict get $sums B]} {
        fail $cell pattern $pattern "does not put A and B on a common centroid"
    }
    return $rows
}

# A resistor pair puts its bars in a row ABBA ABBA..., each resistor's bars in
# series, so it needs an even number of bars for a common centroid.
proc cacimo::check_resistor {cell spec} {
    variable resistors
    set primitive [dict get $spec primitive]
    set device [dict get $spec device]
    if {![dict exists $resistors $device]} {
        fail $cell device $device "is not a known resistor ([join [dict keys $resistors] {, }])"
    }
    set model [dict get $resistors $device]
    set um [list apply {{nm} {format %g [expr {$nm / 1000.0}]}}]

    set w [length_nm $cell w [dict get $spec w]]
    if {$w ni [dict get $model widths]} {
        fail $cell w [dict get $spec w] "is not a width of $device\
            ([join [lmap nm [dict get $model widths] {{*}$um $nm}] {, }] um)"
    }
    set l [length_nm $cell l [dict get $spec l]]
    if {$l < [dict get $model lmin]} {
        fail $cell l [dict get $spec l] "is below the shortest $device ([{*}$um [dict get $model lmin]] um)"
    }

    set units [count $cell units [dict get $spec units] 1 64]
    if {$primitive eq "respair"} {
        if {$units < 2 || $units % 2} {
            fail $cell units $units "is not an even number of bars, which A and B need for a common centroid"
        }
        count $cell dummies [dict get $spec dummies] 1 4
    }
    set ring [dict get $spec ring]
    if {![regexp {^[a-z][a-z0-9_]*$} $ring]} {
        fail $cell ring $ring "is not a net name"
    }
    dict merge $spec [dict create w_nm $w l_nm $l]
}

# A block's dict: its gap is a length on the grid, and its halves pair up
proc cacimo::check_block {cell spec} {
    set gap [length_nm $cell gap [dict get $spec gap]]
    if {$gap <= 0} {
        fail $cell gap [dict get $spec gap] "is not a positive length"
    }
    if {![decimal [dict get $spec axis]] || round([dict get $spec axis] * 1000) % 5} {
        fail $cell axis [dict get $spec axis] "is not a position on the 5 nm grid in um"
    }
    if {[llength [dict get $spec halves]] % 2} {
        fail $cell halves [dict get $spec halves] "is not a list of p and n nets"
    }
    if {![llength [dict get $spec rows]]} {
        fail $cell rows {} "holds no row"
    }
    return $spec
}
