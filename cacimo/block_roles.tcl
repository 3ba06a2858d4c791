# Roles of a block's instances, read from its floorplan dict

# Returns {centred pairs}: the instances centred on the axis, and the per-half
# pairs as one flat list "p n p n ...". Each row of the floorplan is a list of
# items {centre I}, {pair P N}, {left I} or {right I}. Bias cells (left, right)
# take no role in either list.
proc cacimo::block_roles {plan} {
    if {![string is list $plan] || [llength $plan] % 2} {
        error "the floorplan is not a dict"
    }
    foreach key {primitive rows instances} {
        if {![dict exists $plan $key]} {
            error "the floorplan has no key $key"
        }
    }
    if {[dict get $plan primitive] ne "block"} {
        error "the floorplan's primitive is '[dict get $plan primitive]', not block"
    }
    set instances [dict get $plan instances]
    if {![string is list $instances] || [llength $instances] % 2} {
        error "the floorplan's instances are not a dict of instance and cell"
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
        if {![string is list $row]} {
            error "row $index of the floorplan is not a list"
        }
        foreach item $row {
            set size [expr {[string is list $item] ? [llength $item] : 0}]
            switch -- [expr {$size ? [lindex $item 0] : ""}]/$size {
                centre/2 - left/2 - right/2 - pair/3 {}
                default {
                    error "row $index of the floorplan has the item '$item', not centre, left or right with one instance or pair with two"
                }
            }
            foreach name [lrange $item 1 end] {
                if {![dict exists $instances $name]} {
                    error "row $index of the floorplan places $name, which is not among its instances"
                }
                if {$name in $placed} {
                    error "the floorplan places $name twice"
                }
                lappend placed $name
            }
            switch -- [lindex $item 0] {
                centre { lappend centred [lindex $item 1] }
                pair { lappend pairs {*}[lrange $item 1 2] }
            }
        }
    }
    list $centred $pairs
}
