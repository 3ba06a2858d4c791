# Block check on the cases in tests/cases/block/, and the roles read from a floorplan
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require cacimo

source [file join $here helpers.tcl]

set cases [file join $here cases block]
set checked {cells mirror_n fet_n}

# Exit code of check_block.tcl on the words in CACIMO_ARGS, and its output
# lines as {block invariant status detail}; a line of any other form is kept
# whole so that a test sees it
proc run_check {words} {
    set ::env(CACIMO_ARGS) $words
    try {
        lassign [execute [info nameofexecutable] [file join $::root cacimo check_block.tcl] 2>@1] code output
    } finally {
        unset ::env(CACIMO_ARGS)
    }
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z0-9_]+) ([a-z]+): (pass|FAIL) ?(.*)$} $line -> block invariant status detail]} {
            lappend lines [list $block $invariant $status $detail]
        } else {
            lappend lines [list $line]
        }
    }
    list $code $lines
}

# Arguments that check a case on the axis, xf centred, xp and xn as a pair
proc case_args {case {axis 0} {centred xf} {pairs {xp xn}}} {
    concat [file join $::cases $case.mag] $axis centred $centred pairs $pairs $::checked
}

# Exit code and the status of paint, centred, mirrored and cells
proc statuses {words} {
    lassign [run_check $words] code lines
    list $code {*}[lmap line $lines {lindex $line 2}]
}

# Exit code, status and detail of one invariant
proc verdict {words invariant} {
    lassign [run_check $words] code lines
    foreach line $lines {
        if {[lindex $line 1] eq $invariant} {
            return [list $code {*}[lrange $line 2 3]]
        }
    }
    list $code missing
}

# Exit code, the count of lines, and the invariant, status and detail of the
# first one
proc single {words} {
    lassign [run_check $words] code lines
    list $code [llength $lines] {*}[lrange [lindex $lines 0] 1 end]
}

# Committed cases
test block-0.1 {make_cases.tcl writes the committed cases} -setup {
    set fresh [scratch]
} -body {
    exec [info nameofexecutable] [file join $cases make_cases.tcl] $fresh
    set committed [lsort [lmap path [glob -directory $cases *.mag] {file tail $path}]]
    set written [lsort [lmap path [glob -nocomplain -directory $fresh *.mag] {file tail $path}]]
    set differ [lmap name $committed {
        set two [file join $fresh $name]
        expr {[file exists $two] && [read_file [file join $cases $name]] eq [read_file $two] ? [continue] : $name}
    }]
    list [expr {$committed eq $written}] $differ
} -cleanup {
    file delete -force $fresh
} -result {1 {}}

# Blocks that pass
test block-1.1 {block on the axis passes} -body {
    lassign [run_check [case_args on_axis]] code lines
    list $code {*}[lmap line $lines {lrange $line 0 2}]
} -result {0 {on_axis paint pass} {on_axis centred pass} {on_axis mirrored pass} {on_axis cells pass}}
test block-1.2 {instances turned a quarter pass} -body {
    statuses [case_args turned]
} -result {0 pass pass pass pass}
test block-1.3 {p instance touching the axis passes} -body {
    statuses [case_args pair_touching]
} -result {0 pass pass pass pass}
test block-1.4 {block on an axis at 1000 nm passes} -body {
    statuses [case_args shifted 1000]
} -result {0 pass pass pass pass}
test block-1.5 {on_axis as Magic writes it back passes} -setup {
    set copy [scratch]
    foreach file [list [file join $root mag mirror_n.mag] [file join $root mag fet_n.mag] [file join $cases on_axis.mag]] {
        file copy $file $copy
    }
    write_file [file join $copy resave.tcl] {
        drc off
        load on_axis
        cellname rename on_axis resaved
        save resaved
        quit -noprompt
    }
} -body {
    need [missing magic {libs.tech/magic/sky130A.magicrc}]
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set start [pwd]
    cd $copy
    try {
        lassign [execute magic -dnull -noconsole -rcfile $magicrc resave.tcl 2>@1] magiccode
    } finally {
        cd $start
    }
    set text [read_file [file join $copy resaved.mag]]
    list $magiccode [regexp -line {^<< checkpaint >>$} $text] \
        {*}[statuses [lreplace [case_args on_axis] 0 0 [file join $copy resaved.mag]]]
} -cleanup {
    file delete -force $copy
} -result {0 1 0 pass pass pass pass}

# Paint of the top cell
foreach layer {ndiff nwell metal4 via3} {
    test block-2.1.$layer "top-level $layer fails" -body {
        list [statuses [case_args paint_$layer]] [lindex [verdict [case_args paint_$layer] paint] 2]
    } -result [list {1 FAIL pass pass pass} "the top cell paints $layer, outside metal1, metal2, metal3, via1, via2"]
}
test block-2.2 {routing layers and labels pass} -body {
    verdict [case_args on_axis] paint
} -result {0 pass {the top cell paints only metal1, via1, metal2, via2, metal3}}

# Centred instances
test block-3.1 {centred instance 5 nm right fails} -body {
    list [statuses [case_args centred_east_5]] [verdict [case_args centred_east_5] centred]
} -result {{1 pass FAIL pass pass} {1 FAIL {xf is centred 5 nm right of the axis}}}
test block-3.2 {centred instance 5 nm left fails} -body {
    verdict [case_args centred_west_5] centred
} -result {1 FAIL {xf is centred 5 nm left of the axis}}
test block-3.3 {axis 5 nm left of the block fails} -body {
    list [verdict [case_args shifted 995] centred] [verdict [case_args shifted 995] mirrored]
} -result {{1 FAIL {xf is centred 5 nm right of the axis}} {1 FAIL {pair xp xn: xp is off the mirror image of xn by dx = 10 nm, dy = 0 nm}}}
test block-3.4 {axis 5 nm right of the block fails} -body {
    verdict [case_args shifted 1005] centred
} -result {1 FAIL {xf is centred 5 nm left of the axis}}
test block-3.5 {a pair instance named as centred fails} -body {
    verdict [case_args on_axis 0 {xf xn} {xbias xp}] centred
} -result {1 FAIL {xn is centred 19575 nm right of the axis}}

# Mirrored pairs
test block-4.1 {p instance 5 nm right fails} -body {
    list [statuses [case_args pair_p_east_5]] [verdict [case_args pair_p_east_5] mirrored]
} -result {{1 pass pass FAIL pass} {1 FAIL {pair xp xn: xp is off the mirror image of xn by dx = 5 nm, dy = 0 nm}}}
test block-4.2 {n instance 5 nm left fails} -body {
    verdict [case_args pair_n_west_5] mirrored
} -result {1 FAIL {pair xp xn: xp is off the mirror image of xn by dx = -5 nm, dy = 0 nm}}
test block-4.3 {n instance 5 nm up fails} -body {
    verdict [case_args pair_n_north_5] mirrored
} -result {1 FAIL {pair xp xn: xp is off the mirror image of xn by dx = 0 nm, dy = -5 nm}}
test block-4.4 {p instance right of the axis fails} -body {
    verdict [case_args pair_swapped] mirrored
} -result {1 FAIL {pair xp xn: xp reaches 38150 nm right of the axis}}
test block-4.5 {pair named in reverse order fails} -body {
    verdict [case_args on_axis 0 xf {xn xp}] mirrored
} -result {1 FAIL {pair xn xp: xn reaches 38150 nm right of the axis}}
test block-4.6 {p instance reaching 5 nm past the axis fails} -body {
    verdict [case_args pair_across_5] mirrored
} -result {1 FAIL {pair xp xn: xp reaches 5 nm right of the axis}}
test block-4.7 {p instance not turned fails} -body {
    verdict [case_args pair_unturned] mirrored
} -result {1 FAIL {pair xp xn: xp is turned '1 0 0 1', not '-1 0 0 1' as the mirror image of xn}}
test block-4.8 {pair of two different cells fails} -body {
    verdict [case_args pair_cells] mirrored
} -result {1 FAIL {pair xp xn: xp is fet_n and xn is mirror_n}}

# Cells of the instances
test block-5.1 {cell outside the checked cells fails} -body {
    lassign [run_check [lreplace [case_args on_axis] end end]] code lines
    list $code {*}[lmap line $lines {lindex $line 2}] [lindex $lines end 3]
} -result {1 pass pass pass FAIL {fet_n (xf, xbias) not among the checked cells}}
test block-5.2 {bias instance outside the arguments is still checked} -body {
    verdict [concat [lrange [case_args on_axis] 0 end-2] mirror_n mirror_p] cells
} -result {1 FAIL {fet_n (xf, xbias) not among the checked cells}}

# Blocks that cannot be checked fail with one line
test block-6.1 {missing block} -body {
    single [case_args absent]
} -result [list 1 1 layout FAIL "no readable file [file join $cases absent.mag]"]
test block-6.2 {block cut short} -body {
    single [case_args garbled_cut]
} -result {1 1 layout FAIL {not a complete .mag file}}
test block-6.3 {block with a line it cannot read} -body {
    single [case_args garbled_junk]
} -result {1 1 layout FAIL {cannot read the line 'rect 1 2 3'}}
test block-6.4 {use without transform} -body {
    single [case_args use_no_transform]
} -result {1 1 layout FAIL {instance xn has no transform}}
test block-6.5 {use without box} -body {
    single [case_args use_no_box]
} -result {1 1 layout FAIL {instance xf has no box}}
test block-6.6 {centred instance that the block does not hold} -body {
    single [case_args on_axis 0 xg]
} -result {1 1 layout FAIL {holds no instance xg}}
test block-6.7 {pair instance that the block does not hold} -body {
    single [case_args on_axis 0 xf {xp xm}]
} -result {1 1 layout FAIL {holds no instance xm}}
test block-6.8 {folder in place of a block} -body {
    single [lreplace [case_args on_axis] 0 0 $cases]
} -result [list 1 1 layout FAIL "no readable file $cases"]

# Argument lists of the wrong shape fail with one line
set onaxis [file join $cases on_axis.mag]
foreach {name words why} [list \
    empty {} {CACIMO_ARGS holds no block path and axis} \
    path-only [list $onaxis] {CACIMO_ARGS holds no block path and axis} \
    no-sections [list $onaxis 0 xf xp xn] {CACIMO_ARGS has 'xf' before 'centred'} \
    no-cells [list $onaxis 0 centred xf pairs xp xn] {CACIMO_ARGS has no 'cells' list} \
    no-pairs [list $onaxis 0 centred xf cells fet_n] {CACIMO_ARGS has 'cells' where 'pairs' is due} \
    out-of-order [list $onaxis 0 pairs xp xn centred xf cells fet_n] {CACIMO_ARGS has 'pairs' where 'centred' is due} \
    twice [list $onaxis 0 centred xf pairs xp xn pairs xp xn cells fet_n] {CACIMO_ARGS has 'pairs' where 'cells' is due} \
    odd-pairs [list $onaxis 0 centred xf pairs xp xn xbias cells fet_n] {CACIMO_ARGS pairs 'xp xn xbias' is not a list of p and n instances} \
    empty-centred [list $onaxis 0 centred pairs xp xn cells fet_n] {CACIMO_ARGS names no centred} \
    empty-pairs [list $onaxis 0 centred xf pairs cells fet_n] {CACIMO_ARGS names no pairs} \
    empty-cells [list $onaxis 0 centred xf pairs xp xn cells] {CACIMO_ARGS names no cells} \
    axis-off-grid [list $onaxis 2 centred xf pairs xp xn cells fet_n] {axis '2' is not a whole number of nm on the 5 nm grid} \
    axis-fraction [list $onaxis 2.5 centred xf pairs xp xn cells fet_n] {axis '2.5' is not a whole number of nm on the 5 nm grid} \
    axis-word [list $onaxis zero centred xf pairs xp xn cells fet_n] {axis 'zero' is not a whole number of nm on the 5 nm grid} \
    pair-of-one [list $onaxis 0 centred xf pairs xp xp cells fet_n] {CACIMO_ARGS names the instance xp twice} \
    centred-and-paired [list $onaxis 0 centred xp pairs xp xn cells fet_n] {CACIMO_ARGS names the instance xp twice} \
] {
    test block-7.$name "arguments: $name" -body [list single $words] -result [list 1 1 check FAIL $why]
}
test block-7.unbalanced {arguments that are no list} -body {
    single "$onaxis 0 centred \{xf pairs xp xn cells fet_n"
} -result {1 1 check FAIL {unmatched open brace in list}}
test block-7.unset {no CACIMO_ARGS} -body {
    lassign [execute [info nameofexecutable] [file join $root cacimo check_block.tcl] 2>@1] code output
    list $code $output
} -result {1 {block check: FAIL CACIMO_ARGS is not set}}

# Roles from a floorplan
set plan {
    primitive block
    axis 0
    rows {
        {pair xrinp xrinn}
        {bias xnref xpbias}
        {centre xsf flip}
        {pair xm23p xm23n}
        {centre xrmos}
    }
}

proc roles_error {plan} {
    if {![catch {cacimo::block_roles $plan} message]} {
        return "accepted: $message"
    }
    return $message
}

proc with_rows {rows} {
    dict replace $::plan rows $rows
}

set shape "not centre with one instance, pair with two or bias with some"
test block-8.1 {centred instances and pairs in floorplan order} -body {
    cacimo::block_roles $plan
} -result {{xsf xrmos} {xrinp xrinn xm23p xm23n}}
test block-8.2 {floorplan read from a file as make check reads it} -setup {
    set folder [scratch]
    write_file [file join $folder cccs_floorplan.tcl] "set cells(cccs) {$plan}\n"
} -body {
    cacimo::block_roles [dict get [cacimo::read_cells [file join $folder cccs_floorplan.tcl]] cccs]
} -cleanup {
    file delete -force $folder
} -result {{xsf xrmos} {xrinp xrinn xm23p xm23n}}
test block-8.3 {pair with one instance} -body {
    roles_error [with_rows {{pair xrinp}}]
} -result "row 1 of the floorplan is 'pair xrinp', $shape"
test block-8.4 {centre with two instances} -body {
    roles_error [with_rows {{centre xsf} {centre xsf xrmos}}]
} -result "row 2 of the floorplan is 'centre xsf xrmos', $shape"
test block-8.5 {item of an unknown kind} -body {
    roles_error [with_rows {{middle xsf}}]
} -result "row 1 of the floorplan is 'middle xsf', $shape"
test block-8.6 {bare instance as a row} -body {
    roles_error [with_rows {xsf}]
} -result "row 1 of the floorplan is 'xsf', $shape"
test block-8.7 {empty row} -body {
    roles_error [with_rows {{}}]
} -result "row 1 of the floorplan is '', $shape"
test block-8.8 {row that is no list} -body {
    roles_error [with_rows [list "centre \{xsf"]]
} -result "row 1 of the floorplan is 'centre \{xsf', $shape"
test block-8.9 {bias with no instance} -body {
    roles_error [with_rows {{bias}}]
} -result "row 1 of the floorplan is 'bias', $shape"
test block-8.10 {instance placed twice} -body {
    roles_error [with_rows {{centre xsf} {bias xnref xsf}}]
} -result {the floorplan places xsf twice}
test block-8.11 {pair of one instance with itself} -body {
    roles_error [with_rows {{pair xm23p xm23p}}]
} -result {the floorplan places xm23p twice}
test block-8.12 {centre with a word other than flip} -body {
    roles_error [with_rows {{centre xsf turned}}]
} -result "row 1 of the floorplan is 'centre xsf turned', $shape"
test block-8.13 {no rows} -body {
    roles_error [dict remove $plan rows]
} -result {the floorplan has no key rows}
test block-8.14 {name that is no instance} -body {
    roles_error [with_rows {{centre cccs_sf}}]
} -result {row 1 of the floorplan places 'cccs_sf', which is no instance name}
test block-8.15 {primitive other than block} -body {
    roles_error [dict replace $plan primitive fet]
} -result {the floorplan's primitive is 'fet', not block}
test block-8.16 {floorplan that is no dict} -body {
    roles_error {primitive block axis}
} -result {the floorplan is not a dict}
test block-8.17 {rows that are no list} -body {
    roles_error [dict replace $plan rows "\{centre xsf"]
} -result {the floorplan's rows are not a list}
test block-8.18 {bias cells alone give empty lists} -body {
    cacimo::block_roles [with_rows {{bias xnref xpbias}}]
} -result {{} {}}
test block-8.19 {the block's own floorplan} -body {
    cacimo::block_roles [dict get [cacimo::read_cells [file join $root cells cccs_floorplan.tcl]] cccs]
} -result {{xrin xsf xrmos xrbody xpsi xrdi xpso xrdo} {xm23p xm23n xcnp xcnn xcpp xcpn}}

cleanupTests
