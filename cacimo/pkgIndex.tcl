package ifneeded cacimo 0.1 [list apply {{dir} {
    foreach file {rules check draw array bars primitives invariants block block_roles} {
        source [file join $dir $file.tcl]
    }
    package provide cacimo 0.1
}} $dir]
