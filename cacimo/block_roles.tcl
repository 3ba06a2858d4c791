# Roles of a block's instances, read from its floorplan dict

# Returns {centred pairs}: the instances centred on the axis, and the per-half
# pairs as one flat list "p n p n ...". Each row of the floorplan is one item:
# {centre I}, {centre I flip}, {pair P N} or {bias I ...}. Bias instances take
# no role in either list.
proc cacimo::block_roles {plan} {
    if {![string is list $plan] || [llength $plan] % 2} {
        error "the floorplan is not a dict"
    }
    foreach key {primitive rows} {
        if {![dict exists $plan $key]} {
            error "the floorplan has no key $key"
        }
    }
    if {[dict get $plan primitive] ne "block"} {
        error "the floorplan's primitive is '[dict get $plan primitive]', not block"
    }
    set rows [dict get $plan rows]
    if {![string is list $rows]} {
        error "the floorplan's rows are not a list"
    }

    set centred {}
    set pairs {}
    set placed {}
    set index 0
    foreach row $rows {
        incr index
        set size [expr {[string is list $row] ? [llength $row] : 0}]
        set kind [expr {$size ? [lindex $row 0] : ""}]
        set names [expr {$size ? [lrange $row 1 end] : {}}]
        if {!(($kind eq "centre" && ($size == 2 || ($size == 3 && [lindex $row 2] eq "flip")))
                || ($kind eq "pair" && $size == 3) || ($kind eq "bias" && $size >= 2))} {
            error "row $index of the floorplan is '$row', not centre with one instance, pair with two or bias with some"
        }
        if {$kind eq "centre"} {
            set names [lrange $row 1 1]
        }
        foreach name $names {
            if {![regexp {^x[a-z0-9_]+$} $name]} {
                error "row $index of the floorplan places '$name', which is no instance name"
            }
            if {$name in $placed} {
                error "the floorplan places $name twice"
            }
            lappend placed $name
        }
        switch -- $kind {
            centre { lappend centred [lindex $row 1] }
            pair { lappend pairs {*}$names }
        }
    }
    list $centred $pairs
}
