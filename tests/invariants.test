# Layout invariant check on the cases in tests/cases/inv/

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require cacimo

# The check cannot run without Magic and the kit, and then every test that
# needs it fails with this list
set pdkroot [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set magicrc [file join $pdkroot sky130A libs.tech magic sky130A.magicrc]
set missing {}
if {![llength [auto_execok magic]]} {
    lappend missing "magic is not on the PATH"
}
if {![file readable $magicrc]} {
    lappend missing "no readable sky130A magicrc at $magicrc"
}

proc need_magic {} {
    if {[llength $::missing]} {
        error "cannot run the layout check: [join $::missing {; }]"
    }
}

# Every case is checked as an array, on vss unless named here. No file
# absent.mag is ever written.
set cases {
    clean_n clean_p moved_0 moved_north_5 moved_east_5
    no_dummy_left no_dummy_right no_dummy_top no_dummy_bottom
    no_dummy_top_a no_dummy_bottom_a
    ring_gap ring_unlabelled ring_cut_off
    pair_worse_left pair_worse_right
    res_pair res_pair_5nm res_moved res_no_end_dummy res_no_end_dummy_5nm
    diode_added plain_pmos
    garbled_cut garbled_junk absent
    single_fet
    ring_bare_left ring_bare_2000 ring_bare_2005
    dummy_on_g dummy_narrow dummy_long dummy_drain_floating
    dummy_moved_0 dummy_moved_west_5 dummy_far dummy_extra_floating
    res_end_dummy_east_5
    ring_vssa ring_vss_sense ring_vdd3v3
    pair_aabb pair_aaabbb pair_aaaabbbb pair_bbb_second mirror_aaaabbbb
    res_series_pair res_series_moved res_series_tapped res_series_no_end_dummy
    res_series_single
    rmos_clean rmos_one_way rmos_ring_vss rmos_well_cut rmos_well_bare rmos_well_vss
    rmos_well_unlabelled rmos_no_dnwell rmos_dnwell_edge rmos_dnwell_in_5
}
set rings {clean_p vdd ring_vdd3v3 vdd}
foreach cell $cases {
    if {[string match rmos_* $cell]} { dict set rings $cell body }
}

# Run check_layout.tcl on the "path expect ring" triples in ARGS in one Magic
# process, and return the exit code and the result lines as a list of
# {cell invariant pass|FAIL detail}. Magic is run from the repository root
# because the check extracts into build/check there.
proc run_check {args} {
    need_magic
    set ::env(CACIMO_ARGS) $args
    set start [pwd]
    cd $::root
    try {
        set code 0
        if {[catch {
            exec magic -dnull -noconsole -rcfile $::magicrc cacimo/check_layout.tcl << "" 2>@1
        } output options]} {
            lassign [dict get $options -errorcode] kind pid status
            set code [expr {$kind eq "CHILDSTATUS" ? $status : "none: $output"}]
        }
    } finally {
        cd $start
        unset ::env(CACIMO_ARGS)
    }
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z0-9_]+) ([a-z]+): (pass|FAIL) ?(.*)$} $line -> cell invariant status detail]} {
            lappend lines [list $cell $invariant $status $detail]
        }
    }
    list $code $lines
}

# Triples that check each case as an array on its ring
proc case_args {cells} {
    concat {*}[lmap cell $cells {
        list [file join tests cases inv $cell.mag] array \
            [expr {[dict exists $::rings $cell] ? [dict get $::rings $cell] : "vss"}]
    }]
}

# cell -> invariant -> {pass|FAIL detail}
proc by_cell {lines} {
    set found [dict create]
    foreach line $lines {
        lassign $line cell invariant status detail
        dict set found $cell $invariant [list $status $detail]
    }
    return $found
}

set code none
set found {}
if {![llength $missing]} {
    lassign [run_check {*}[case_args $cases]] code lines
    set found [by_cell $lines]
}

proc result {cell invariant} {
    need_magic
    if {[dict exists $::found $cell $invariant]} {
        return [dict get $::found $cell $invariant]
    }
    return missing
}

proc status {cell invariant} {
    lindex [result $cell $invariant] 0
}

proc detail {cell invariant} {
    lindex [result $cell $invariant] 1
}

# pass, FAIL or missing for centroid, dummies and ring
proc statuses {cell} {
    lmap invariant {centroid dummies ring} {
        status $cell $invariant
    }
}

# Offset in nm and the groups named, or none
proc offset {cell} {
    if {![regexp {^groups (.+) are ([0-9.]+) nm apart$} [detail $cell centroid] -> groups nm]} {
        return none
    }
    list $nm $groups
}

# Sides named as lacking a dummy, or none
proc side {cell} {
    if {![regexp {has no dummy of its own unit on the ([a-z, ]+)} [detail $cell dummies] -> sides]} {
        return none
    }
    return $sides
}

# The dummies named in the detail, each as {position why}
proc faults {cell} {
    lmap part [split [detail $cell dummies] \;] {
        if {![regexp {dumm(?:y|ies)(?:, the first)? at ([-0-9., ]+) um: (.+)$} [string trim $part] -> where why]} {
            continue
        }
        list $where $why
    }
}

# Status and first words of the layout line
proc layout {cell} {
    lassign [result $cell layout] status text
    list $status [lrange $text 0 2]
}

proc read_binary {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

# A check that cannot run must not look like a pass.
test inv-0.1 {magic and the sky130A magicrc are present} -body {
    set missing
} -result {}

# Whole run
test inv-0.2 {one run reports every case and exits 1} -body {
    need_magic
    list $code [expr {[lsort [dict keys $found]] eq [lsort $cases]}]
} -result {1 1}

test inv-0.3 {clean cases alone exit 0} -body {
    lassign [run_check {*}[case_args {clean_n clean_p moved_0 res_pair_5nm ring_bare_2000 dummy_moved_0}]] cleancode cleanlines
    list $cleancode [lsort -unique [lmap line $cleanlines {lindex $line 2}]] [llength $cleanlines]
} -result {0 pass 18}

test inv-0.4 {make_cases.tcl writes the committed cases} -setup {
    close [file tempfile fresh cacimo]
    file delete $fresh
    file mkdir $fresh
} -body {
    need_magic
    set ::env(CACIMO_ARGS) [list $fresh]
    exec magic -dnull -noconsole -rcfile $magicrc [file join $here cases make_cases.tcl] << "" 2>@1
    set committed [lsort [lmap path [glob -directory [file join $here cases inv] *.mag] {file tail $path}]]
    set written [lsort [lmap path [glob -nocomplain -directory $fresh *.mag] {file tail $path}]]
    set differ [lmap name $committed {
        set one [file join $here cases inv $name]
        set two [file join $fresh $name]
        expr {[file exists $two] && [read_binary $one] eq [read_binary $two] ? [continue] : $name}
    }]
    list [expr {$committed eq $written}] $differ
} -cleanup {
    unset -nocomplain ::env(CACIMO_ARGS)
    file delete -force $fresh
} -result {1 {}}

test inv-0.5 {two files of one cell name in one run are checked apart} -setup {
    close [file tempfile twin cacimo]
    file delete $twin
    file mkdir $twin
    file copy [file join $here cases inv ring_unlabelled.mag] [file join $twin clean_n.mag]
} -body {
    lassign [run_check {*}[case_args clean_n] [file join $twin clean_n.mag] array vss] twincode twinlines
    lmap line $twinlines {
        lassign $line cell invariant status
        expr {$invariant eq "ring" ? $status : [continue]}
    }
} -cleanup {
    file delete -force $twin
} -result {pass FAIL}

# Clean mirrors
test inv-1.1 {mirror_n passes} -body {
    list {*}[statuses clean_n] [detail clean_n ring]
} -result {pass pass pass {closed, tied to vss}}

test inv-1.2 {mirror_p passes} -body {
    list {*}[statuses clean_p] [detail clean_p ring]
} -result {pass pass pass {closed, tied to vdd}}

# One unit moved
test inv-2.1 {unit moved by 0 passes} -body {
    statuses moved_0
} -result {pass pass pass}

test inv-2.2 {unit moved 5 nm north fails centroid} -body {
    list {*}[statuses moved_north_5] [offset moved_north_5]
} -result {FAIL pass pass {1.250 da/db}}

test inv-2.3 {unit moved 5 nm east fails centroid} -body {
    list {*}[statuses moved_east_5] [offset moved_east_5]
} -result {FAIL pass pass {1.250 da/db}}

# Dummies
foreach {number side} {1 left 2 right 3 top 4 bottom} {
    test inv-3.$number "dummy gone on the $side" -body {
        list {*}[statuses no_dummy_$side] [side no_dummy_$side]
    } -result [list pass FAIL pass $side]
}

test inv-3.5 {dummy gone above an A unit} -body {
    list {*}[statuses no_dummy_top_a] [side no_dummy_top_a]
} -result {pass FAIL pass top}

test inv-3.6 {dummy gone below an A unit} -body {
    list {*}[statuses no_dummy_bottom_a] [side no_dummy_bottom_a]
} -result {pass FAIL pass bottom}

# Guard ring
test inv-4.1 {tap cut on one side} -body {
    list {*}[statuses ring_gap] [lindex [split [detail ring_gap ring] :] 0]
} -result {pass pass FAIL open}

test inv-5.1 {ring without its label} -body {
    list [status ring_unlabelled centroid] [status ring_unlabelled ring] [string range [detail ring_unlabelled ring] 0 7]
} -result {pass FAIL {not tied}}

test inv-5.2 {ring cut off from the labelled metal} -body {
    list [status ring_cut_off centroid] [status ring_cut_off ring] [string range [detail ring_cut_off ring] 0 7]
} -result {pass FAIL {not tied}}

# Two mirrors in one cell
test inv-6.1 {worse mirror on the left is reported} -body {
    list {*}[statuses pair_worse_left] [offset pair_worse_left]
} -result {FAIL pass pass {2.500 da/db}}

test inv-6.2 {worse mirror on the right is reported} -body {
    list {*}[statuses pair_worse_right] [offset pair_worse_right]
} -result {FAIL pass pass {2.500 dc/dd}}

# Resistor pairs
test inv-7.1 {res_high_po pair passes} -body {
    statuses res_pair
} -result {pass pass pass}

test inv-7.2 {res_high_po pair on the 5 nm grid passes} -body {
    list {*}[statuses res_pair_5nm] [detail res_pair_5nm ring]
} -result {pass pass pass {closed, tied to vss}}

test inv-7.3 {resistor bar moved 5 nm fails centroid} -body {
    list {*}[statuses res_moved] [lindex [offset res_moved] 0]
} -result {FAIL pass pass 2.500}

test inv-7.4 {resistor pair without a top dummy} -body {
    list {*}[statuses res_no_end_dummy] [side res_no_end_dummy]
} -result {pass FAIL pass top}

test inv-7.5 {resistor pair on the 5 nm grid without a top dummy} -body {
    list {*}[statuses res_no_end_dummy_5nm] [side res_no_end_dummy_5nm]
} -result {pass FAIL pass top}

# Resistor pairs of two bars in series each
test inv-7.6 {pair of two bars in series each passes} -body {
    list {*}[statuses res_series_pair] [detail res_series_pair centroid]
} -result {pass pass pass {1 arrays, centroids agree}}

test inv-7.7 {bar of A moved 5 nm with its heads fails centroid} -body {
    list {*}[statuses res_series_moved] [offset res_series_moved]
} -result {FAIL pass pass {2.500 a1-a2/b1-b2}}

test inv-7.8 {the net between A's bars made a port splits A in two} -body {
    list {*}[statuses res_series_tapped] [lindex [offset res_series_tapped] 1]
} -result {FAIL pass pass A_1-a1/A_1-a2/b1-b2}

test inv-7.9 {pair without the end dummy above a bar of A} -body {
    list {*}[statuses res_series_no_end_dummy] [side res_series_no_end_dummy]
} -result {pass FAIL pass top}

test inv-7.10 {one resistor of two bars is no matched array} -body {
    list {*}[statuses res_series_single] [detail res_series_single centroid]
} -result {FAIL FAIL pass {no matched array, where one is expected}}

if {![llength $missing]} {
    lassign [run_check [file join tests cases inv res_series_single.mag] single vss] singlecode singlelines
}

test inv-7.11 {one resistor of two bars passes as a single cell} -body {
    need_magic
    list $singlecode [lmap line $singlelines {lindex $line 2}]
} -result {0 {pass pass pass}}

# Devices without a class
test inv-8.1 {added ndiode} -body {
    list {*}[layout diode_added] [string match *ndiode [detail diode_added layout]] [statuses diode_added]
} -result {FAIL {cannot classify the} 1 {missing missing missing}}

test inv-8.2 {plain pmos} -body {
    list {*}[layout plain_pmos] [string match *pmos [detail plain_pmos layout]]
} -result {FAIL {cannot classify the} 1}

# Unreadable cells
test inv-9.1 {.mag cut short} -body {
    list {*}[layout garbled_cut] [statuses garbled_cut]
} -result {FAIL {not a complete} {missing missing missing}}

test inv-9.2 {.mag with a junk line} -body {
    list {*}[layout garbled_junk] [statuses garbled_junk]
} -result {FAIL {cannot read the} {missing missing missing}}

test inv-9.3 {missing .mag} -body {
    list {*}[layout absent] [statuses absent]
} -result {FAIL {no readable file} {missing missing missing}}

# Single device where an array is expected
test inv-10.1 {single fet fails centroid} -body {
    list {*}[statuses single_fet] [detail single_fet centroid]
} -result {FAIL FAIL pass {no matched array, where one is expected}}

# Guard ring contacts: at most 2 um of a side without them
test inv-11.1 {left side without its tap contacts} -body {
    list {*}[statuses ring_bare_left] \
        [regexp {^not contacted: [0-9.]+ um of its left side without a tap contact up to metal1, where 2.000 um is allowed$} \
            [detail ring_bare_left ring]]
} -result {pass pass FAIL 1}

test inv-11.2 {2 um of the left side without tap contacts passes} -body {
    statuses ring_bare_2000
} -result {pass pass pass}

test inv-11.3 {2.005 um of the left side without tap contacts fails} -body {
    list {*}[statuses ring_bare_2005] [detail ring_bare_2005 ring]
} -result {pass pass FAIL {not contacted: 2.005 um of its left side without a tap contact up to metal1, where 2.000 um is allowed}}

# Dummies that are not off, not of the unit or off the pitch
test inv-12.1 {dummy with gate, source and drain on g} -body {
    list {*}[statuses dummy_on_g] [side dummy_on_g] [lmap fault [faults dummy_on_g] {lindex $fault 1}]
} -result {pass FAIL pass left {{gate, source and drain on g, not vss}}}

test inv-12.2 {dummy 0.5 um narrower than the unit} -body {
    list {*}[statuses dummy_narrow] [side dummy_narrow] [lmap fault [faults dummy_narrow] {lindex $fault 1}]
} -result {pass FAIL pass left {{W 2.500 um and L 2.000 um, unlike every unit of da/db}}}

test inv-12.3 {dummy 50 nm longer than the unit} -body {
    list {*}[statuses dummy_long] [side dummy_long] [lmap fault [faults dummy_long] {lindex $fault 1}]
} -result {pass FAIL pass left {{W 3.000 um and L 2.050 um, unlike every unit of da/db}}}

test inv-12.4 {dummy whose shared drain is cut from its bar} -body {
    list {*}[statuses dummy_drain_floating] [side dummy_drain_floating] \
        [regexp {; nfet_01v8 at [-0-9., ]+ um: ends on a_\S+# and vss, in no matched array$} \
            [detail dummy_drain_floating dummies]]
} -result {pass FAIL pass left 1}

test inv-12.5 {dummy moved by 0 passes} -body {
    statuses dummy_moved_0
} -result {pass pass pass}

test inv-12.6 {dummy moved 5 nm west is off the pitch} -body {
    list {*}[statuses dummy_moved_west_5] [side dummy_moved_west_5] [lmap fault [faults dummy_moved_west_5] {lindex $fault 1}]
} -result {pass FAIL pass left {{off the pitch of da/db}}}

test inv-12.7 {dummy moved 2 um out with its bar is off the pitch} -body {
    list {*}[statuses dummy_far] [side dummy_far] [lmap fault [faults dummy_far] {lindex $fault 1}]
} -result {pass FAIL pass right {{off the pitch of da/db}}}

test inv-12.8 {extra dummy with a floating gate} -body {
    set floating [faults dummy_extra_floating]
    list {*}[statuses dummy_extra_floating] [side dummy_extra_floating] [llength $floating] \
        [string match {gate on a_*#, not vss} [lindex $floating 0 1]]
} -result {pass FAIL pass none 1 1}

test inv-12.9 {resistor end dummy moved 5 nm east} -body {
    list {*}[statuses res_end_dummy_east_5] [side res_end_dummy_east_5] \
        [lmap fault [faults res_end_dummy_east_5] {lindex $fault 1}]
} -result {pass FAIL pass top {{off the pitch of inn-sg/inp-sg}}}

# Ring nets that only start like the supply
foreach {number case net supply kind} {
    1 ring_vssa vssa vss p
    2 ring_vss_sense vss_sense vss p
    3 ring_vdd3v3 vdd3v3 vdd n
} {
    test inv-13.$number "ring on $net where the dict names $supply" -body {
        list {*}[statuses $case] [detail $case ring] [lmap fault [faults $case] {lindex $fault 1}]
    } -result [list pass FAIL FAIL "not tied: $kind-tap ring on $net, not $supply" \
        [list "gate, source and drain on $net, not $supply"]]
}

# The ring net and the single device come from the arguments
if {![llength $missing]} {
    lassign [run_check \
        [file join tests cases inv ring_vssa.mag] array vssa \
        [file join tests cases inv clean_n.mag] array vdd \
        [file join tests cases inv single_fet.mag] single vss \
        [file join tests cases inv clean_p.mag] array Vdd] \
        argumentcode argumentlines
}

test inv-14.1 {the ring net is the one in the arguments} -body {
    need_magic
    lmap line $argumentlines {
        lassign $line cell invariant status detail
        expr {$invariant in {ring layout} ? [list $cell $status $detail] : [continue]}
    }
} -result {{ring_vssa pass {closed, tied to vssa}} {clean_n FAIL {not tied: p-tap ring on vss, not vdd}} {single_fet pass {closed, tied to vss}} {clean_p FAIL {ring is 'Vdd', not a net name}}}

test inv-14.2 {a single cell holds its single device and nothing else} -body {
    need_magic
    lmap line $argumentlines {
        lassign $line cell invariant status
        expr {$cell eq "single_fet" ? $status : [continue]}
    }
} -result {pass pass pass}

test inv-14.3 {the run exits 1} -body {
    need_magic
    set argumentcode
} -result 1

# Pairs with gates of their own: at most two units of a device side by side
proc run_length {cell} {
    if {![regexp {has ([0-9]+) units of (\S+) side by side} [detail $cell interdigitated] -> length key]} {
        return none
    }
    list $length $key
}

test inv-15.1 {pair two by two passes} -body {
    list {*}[statuses pair_aabb] [status pair_aabb interdigitated]
} -result {pass pass pass pass}

test inv-15.2 {pair three by three fails} -body {
    list {*}[statuses pair_aaabbb] [status pair_aaabbb interdigitated] [lindex [run_length pair_aaabbb] 0]
} -result {pass pass pass FAIL 3}

test inv-15.3 {pair four by four fails} -body {
    list {*}[statuses pair_aaaabbbb] [status pair_aaaabbbb interdigitated] [lindex [run_length pair_aaaabbbb] 0]
} -result {pass pass pass FAIL 4}

test inv-15.4 {three units of B in the second row only} -body {
    list {*}[statuses pair_bbb_second] [status pair_bbb_second interdigitated] [run_length pair_bbb_second]
} -result {pass pass pass FAIL {3 sb}}

test inv-15.5 {a mirror with one gate is no pair, four by four or two by two} -body {
    list {*}[statuses mirror_aaaabbbb] [status mirror_aaaabbbb interdigitated] [status clean_n interdigitated]
} -result {pass pass pass missing missing}

test inv-15.6 {the pair two by two alone exits 0} -body {
    lassign [run_check {*}[case_args pair_aabb]] paircode pairlines
    list $paircode [lmap line $pairlines {lrange $line 1 2}]
} -result {0 {{centroid pass} {dummies pass} {ring pass} {interdigitated pass}}}

# MOSFET resistors in a p-well over deep n-well: both rings, and the ends
# of the transistor on one centroid
proc well_statuses {cell} {
    lmap invariant {centroid dummies ring well} {
        status $cell $invariant
    }
}

test inv-16.1 {MOSFET resistor passes with both rings} -body {
    list {*}[well_statuses rmos_clean] [detail rmos_clean ring] [detail rmos_clean well]
} -result {pass pass pass pass {closed, tied to body} {n-tap ring around the p-tap ring, closed, tied to vdd}}

test inv-16.2 {the MOSFET resistor alone exits 0} -body {
    lassign [run_check {*}[case_args rmos_clean]] rmoscode rmoslines
    list $rmoscode [lmap line $rmoslines {lrange $line 1 2}]
} -result {0 {{centroid pass} {dummies pass} {ring pass} {well pass}}}

test inv-16.3 {both units turned one way put the ends one gate length apart} -body {
    list {*}[well_statuses rmos_one_way] [detail rmos_one_way centroid]
} -result {FAIL pass pass pass {ends a/b are 1000.000 nm apart}}

test inv-16.4 {p-tap ring on vss where the dict names body} -body {
    list {*}[well_statuses rmos_ring_vss] [detail rmos_ring_vss ring]
} -result {pass FAIL FAIL pass {not tied: p-tap ring on vss, not body}}

test inv-16.5 {n-tap ring cut on its left side} -body {
    list {*}[well_statuses rmos_well_cut] [detail rmos_well_cut well]
} -result {pass pass pass FAIL {open: no n-tap ring encloses the p-tap ring}}

test inv-16.6 {n-tap ring without contacts on its left side} -body {
    list {*}[well_statuses rmos_well_bare] \
        [regexp {^not contacted: [0-9.]+ um of its left side without a tap contact up to metal1, where 2.000 um is allowed$} \
            [detail rmos_well_bare well]]
} -result {pass pass pass FAIL 1}

test inv-16.7 {n-tap ring on vss} -body {
    list {*}[well_statuses rmos_well_vss] [detail rmos_well_vss well]
} -result {pass pass pass FAIL {not tied: n-tap ring on vss, not vdd}}

test inv-16.8 {n-tap ring without its label} -body {
    list {*}[well_statuses rmos_well_unlabelled] \
        [regexp {^not tied: the n-tap ring's net \S+ reaches no port label$} [detail rmos_well_unlabelled well]]
} -result {pass pass pass FAIL 1}

test inv-16.9 {no deep n-well under the rings} -body {
    list {*}[well_statuses rmos_no_dnwell] [detail rmos_no_dnwell well]
} -result {pass pass pass FAIL {no deep n-well under the p-tap ring}}

test inv-16.10 {deep n-well whose edge is the p-tap ring's} -body {
    well_statuses rmos_dnwell_edge
} -result {pass pass pass pass}

test inv-16.11 {deep n-well whose edge is 5 nm inside the p-tap ring} -body {
    list {*}[well_statuses rmos_dnwell_in_5] [detail rmos_dnwell_in_5 well]
} -result {pass pass pass FAIL {the deep n-well does not reach under the whole p-tap ring}}

test inv-16.12 {cells without a deep n-well print no well line} -body {
    lmap cell {clean_n clean_p res_pair single_fet ring_gap} {status $cell well}
} -result {missing missing missing missing missing}

# Procs in plain Tcl
set header "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"

test inv-20.1 {read_mag reads a small cell} -body {
    cacimo::inv::read_mag "$header<< nmos >>\nrect 0 0 10 20\n<< end >>\n"
} -result {layers {nmos {{0 0 10 20}}} labels {}}

test inv-20.2 {read_mag refuses a cell cut short} -body {
    catch {cacimo::inv::read_mag "$header<< nmos >>\nrect 0 0 10 20\n"}
} -result 1

test inv-20.3 {read_mag refuses a junk line} -body {
    catch {cacimo::inv::read_mag "$header<< nmos >>\nrect 0 0 10\n<< end >>\n"}
} -result 1

# Square tap ring 100 wide with a 20 wide hole in the middle
set ring {{0 0 100 10} {0 90 100 100} {0 0 10 100} {90 0 100 100}}
set gapped {{0 0 100 10} {0 90 100 100} {0 0 10 40} {0 60 10 100} {90 0 100 100}}
set target {{40 40 60 60}}

test inv-21.1 {encloses a target inside a closed ring} -body {
    cacimo::inv::encloses $ring $target
} -result 1

test inv-21.2 {does not enclose through a gap} -body {
    cacimo::inv::encloses $gapped $target
} -result 0

test inv-21.3 {does not enclose a target outside the ring} -body {
    cacimo::inv::encloses $ring {{120 40 140 60}}
} -result 0

# Two groups 2 units (10 nm) apart, and an ABBA row
set left {{{0 0 10 10}}}
set right {{{2 0 12 10}}}

test inv-22.1 {centroid offset, first group left} -body {
    cacimo::inv::centroid_offset [dict create A $left B $right]
} -result 10.0

test inv-22.2 {centroid offset, first group right} -body {
    cacimo::inv::centroid_offset [dict create B $right A $left]
} -result 10.0

test inv-22.3 {centroid offset of ABBA is zero} -body {
    cacimo::inv::centroid_offset [dict create \
        A {{{0 0 10 10}} {{30 0 40 10}}} B {{{10 0 20 10}} {{20 0 30 10}}}]
} -result 0.0

# Unit lattices, with units 50 wide
test inv-23.1 {lattice of evenly spaced units} -body {
    cacimo::inv::lattice {0 100 200 300} 50
} -result {100 0}

test inv-23.2 {first unit moved 5 stays off the lattice} -body {
    cacimo::inv::lattice {5 100 200 300} 50
} -result {100 0}

test inv-23.3 {last unit moved 5 stays off the lattice} -body {
    cacimo::inv::lattice {0 100 200 305} 50
} -result {100 0}

test inv-23.4 {units in one line, the moved one first or last} -body {
    list [cacimo::inv::lattice {45 40 40} 50] [cacimo::inv::lattice {40 40 45} 50]
} -result {{0 40} {0 40}}

test inv-23.5 {no pitch is shorter than a unit} -body {
    cacimo::inv::lattice {0 30 100 130 200 230} 50
} -result {100 0}

test inv-23.6 {snap and lattice sites} -body {
    list [cacimo::inv::snap {100 0} 205] [cacimo::inv::on_axis {100 0} 205] \
        [cacimo::inv::on_axis {100 0} -100] [cacimo::inv::on_axis {0 40} 45]
} -result {200 0 1 0}

test inv-24.1 {nearest box, nearer one second} -body {
    cacimo::inv::nearest {0 0 10 10} {{100 0 110 10} {20 0 30 10}}
} -result 1

test inv-24.2 {nearest box, nearer one first} -body {
    cacimo::inv::nearest {0 0 10 10} {{20 0 30 10} {100 0 110 10}}
} -result 0

# Ring contacts on the square ring above, contacted from 12 to 88 on three
# sides and with gaps of 30 and 8 on the left, in both orders
proc contacted {left {vias 1}} {
    set stacks [concat {{12 2 88 8} {12 92 88 98} {92 12 98 88}} $left]
    set layers [dict create psubdiffcont $stacks]
    if {$vias} { dict set layers viali $stacks }
    cacimo::inv::uncontacted $::ring $layers
}

test inv-25.1 {longest stretch without contacts, long gap first} -body {
    contacted {{2 12 8 20} {2 50 8 72} {2 80 8 88}}
} -result {left 30 right 12 bottom 12 top 12}

test inv-25.2 {longest stretch without contacts, long gap last} -body {
    contacted {{2 12 8 20} {2 28 8 50} {2 80 8 88}}
} -result {left 30 right 12 bottom 12 top 12}

test inv-25.3 {a tap contact without mcon over it does not count} -body {
    contacted {{2 12 8 88}} 0
} -result {left 100 right 100 bottom 100 top 100}

# Dummy terminals on a ring of vss
test inv-26.1 {dummy off on vss} -body {
    cacimo::inv::untied [dict create kind mos control vss ends {vss vss}] vss
} -result {}

test inv-26.2 {dummy on the gate net} -body {
    cacimo::inv::untied [dict create kind mos control g ends {g g}] vss
} -result {gate, source and drain on g, not vss}

test inv-26.3 {dummy with a floating gate} -body {
    cacimo::inv::untied [dict create kind mos control a_1_2# ends {vss vss}] vss
} -result {gate on a_1_2#, not vss}

test inv-26.4 {resistor dummy off another net} -body {
    cacimo::inv::untied [dict create kind res control a_1_2# ends {vssa vssa}] vss
} -result {both ends on vssa, not vss}

# Runs along rows of units 100 apart, each {column row group}; the lattices
# of an array are on doubled centres
proc runs {units} {
    set array [dict create x {200 0} y {200 0} units {}]
    set owners [dict create]
    set index 0
    foreach unit $units {
        lassign $unit column row group
        set x [expr {$column * 100}]
        set y [expr {$row * 100}]
        dict lappend array units [dict create box [list [expr {$x - 20}] [expr {$y - 20}] [expr {$x + 20}] [expr {$y + 20}]] devices $index]
        dict set owners $index [list nfet $group]
        incr index
    }
    lassign [cacimo::inv::longest_run $array $owners] length key row
    list $length [lindex $key 1] [expr {$row / 200}]
}

test inv-27.1 {longest run, the longer one of A first} -body {
    runs {{0 0 A} {1 0 A} {2 0 A} {3 0 B} {4 0 B}}
} -result {3 A 0}

test inv-27.2 {longest run, the longer one of B last} -body {
    runs {{0 0 A} {1 0 A} {2 0 B} {3 0 B} {4 0 B}}
} -result {3 B 0}

test inv-27.3 {longest run in the upper row} -body {
    runs {{0 0 A} {1 0 B} {2 0 B} {0 1 A} {1 1 A} {2 1 A}}
} -result {3 A 1}

test inv-27.4 {longest run in the lower row} -body {
    runs {{0 0 A} {1 0 A} {2 0 A} {0 1 A} {1 1 B} {2 1 B}}
} -result {3 A 0}

test inv-27.5 {an empty column breaks a run} -body {
    runs {{0 0 A} {1 0 A} {3 0 A} {4 0 B}}
} -result {2 A 0}

test inv-27.6 {units in the same column of two rows are not side by side} -body {
    runs {{0 0 A} {0 1 A} {0 2 A} {1 0 B} {1 1 B} {1 2 B}}
} -result {1 A 0}

test inv-27.7 {units listed out of order} -body {
    runs {{2 0 B} {0 0 B} {3 0 A} {1 0 B}}
} -result {3 B 0}

test inv-27.8 {no units, no run} -body {
    lindex [cacimo::inv::longest_run [dict create x {200 0} y {200 0} units {}] {}] 0
} -result 0

test inv-27.9 {units in one column, on no lattice along x} -body {
    set array [dict create x {0 10} y {200 0} units [list \
        [dict create box {0 0 10 10} devices 0] [dict create box {0 200 10 210} devices 1]]]
    lindex [cacimo::inv::longest_run $array {0 {nfet sa} 1 {nfet sa}}] 0
} -result 1

# Bars in series: four bars in a row ABBA, 10 units wide and 100 tall, and
# the resistors they make
proc bar {x y ends} {
    dict create kind res model res_high_po body vss control c${x}_$y ends $ends size {10 100} \
        rects [list [list $x $y [expr {$x + 10}] [expr {$y + 100}]]]
}
set abba [list [bar 0 0 {a1 m}] [bar 20 0 {b1 n}] [bar 40 0 {n b2}] [bar 60 0 {m a2}]]

test inv-37.1 {two resistors of two bars each, interleaved, are one array} -body {
    lmap s [cacimo::inv::arrays $abba {a1 a2 b1 b2}] {dict keys [dict get $s groups]}
} -result {{{res_high_po {a1 a2}} {res_high_po {b1 b2}}}}

test inv-37.2 {a net between two bars joins them} -body {
    dict values [cacimo::inv::series $abba {0 1 2 3} {a1 a2 b1 b2}]
} -result {{a1 a2} {b1 b2} {b1 b2} {a1 a2}}

test inv-37.3 {a net between two bars that is a port does not join them} -body {
    dict values [cacimo::inv::series $abba {0 1 2 3} {a1 a2 b1 b2 m}]
} -result {{a1 m} {b1 b2} {b1 b2} {a2 m}}

test inv-37.4 {a net between two bars that reaches a gate does not join them} -body {
    set gate [dict create kind mos model nfet_01v8 body vss control m ends {d s} size {10 10} rects {{100 0 110 10}}]
    dict values [cacimo::inv::series [concat $abba [list $gate]] {0 1 2 3 4} {a1 a2 b1 b2}]
} -result {{a1 m} {b1 b2} {b1 b2} {a2 m}}

test inv-37.5 {a net at the ends of three bars does not join them} -body {
    dict values [cacimo::inv::series [list [bar 0 0 {a1 m}] [bar 20 0 {m a2}] [bar 40 0 {m a3}]] {0 1 2} {a1 a2 a3}]
} -result {{a1 m} {a2 m} {a3 m}}

test inv-37.6 {a net between bars of two models does not join them} -body {
    set other [dict replace [bar 20 0 {m a2}] model res_xhigh_po]
    dict values [cacimo::inv::series [list [bar 0 0 {a1 m}] $other] {0 1} {a1 a2}]
} -result {{a1 m} {a2 m}}

# Resistors of their own nets, B above A: outlines that touch stay apart, and
# one unit of overlap joins them
foreach {number y count} {1 100 2 2 99 1} {
    test inv-38.$number "resistor B at y = $y over A, [expr {$count == 1 ? {overlapping} : {touching}}]" -body {
        set rows [list [bar 0 0 {a1 m}] [bar 20 0 {m a2}] [bar 0 $y {b1 n}] [bar 20 $y {n b2}]]
        llength [cacimo::inv::arrays $rows {a1 a2 b1 b2}]
    } -result $count
}

test inv-38.3 {outlines that overlap, touch or are missing} -body {
    list [cacimo::inv::interleave {0 0 10 10} {9 0 20 10}] [cacimo::inv::interleave {0 0 10 10} {10 0 20 10}] \
        [cacimo::inv::interleave {} {0 0 10 10}]
} -result {1 0 0}

# Transistors of units in parallel: a gate 2 wide and 10 tall at x, with
# its ends listed left first, and the edges each end owns
proc gate {x ends} {
    dict create kind mos model nfet_01v8 body vss control g ends $ends size {10 2} \
        rects [list [list $x 0 [expr {$x + 2}] 10]]
}

proc ends_apart {gates} {
    set devices [lmap g $gates {gate {*}$g}]
    set indices [lmap g $gates {expr {[lsearch -exact $gates $g]}}]
    cacimo::inv::ends_offset [dict create devices $indices] $devices
}

test inv-39.1 {units facing both ways put the ends on one centroid} -body {
    ends_apart {{0 {a b}} {20 {b a}}}
} -result {0.0 a/b}

test inv-39.2 {units facing one way put the ends a gate length apart} -body {
    ends_apart {{0 {a b}} {20 {a b}}}
} -result {10.0 a/b}

test inv-39.3 {the order of the devices does not matter} -body {
    ends_apart {{20 {b a}} {0 {a b}}}
} -result {0.0 a/b}

test inv-39.4 {a gate along x owns its bottom edge to the first end} -body {
    set lying [dict create kind mos model nfet_01v8 body vss control g ends {a b} size {10 2} rects {{0 0 10 2}}]
    set standing [dict create kind mos model nfet_01v8 body vss control g ends {b a} size {10 2} rects {{0 20 10 22}}]
    cacimo::inv::ends_offset [dict create devices {0 1}] [list $lying $standing]
} -result {0.0 a/b}

test inv-39.5 {a set of one group in two units is two-ended, in one unit it is not} -body {
    set devices [list [gate 0 {a b}] [gate 20 {b a}]]
    set set [dict create groups {{nfet_01v8 b} {}} devices {0 1}]
    list [cacimo::inv::two_ended $set $devices {{box {} devices 0} {box {} devices 1}}] \
        [cacimo::inv::two_ended $set $devices {{box {} devices {0 1}}}]
} -result {1 0}

test inv-39.6 {units on other ends are not two-ended} -body {
    set devices [list [gate 0 {a b}] [gate 20 {b c}]]
    cacimo::inv::two_ended [dict create groups {{nfet_01v8 b} {}} devices {0 1}] $devices \
        {{box {} devices 0} {box {} devices 1}}
} -result 0

test inv-39.7 {the innermost of two enclosing rings, in either order} -body {
    set outer {{0 0 100 10} {0 90 100 100} {0 0 10 100} {90 0 100 100}}
    set inner {{20 20 80 25} {20 75 80 80} {20 20 25 80} {75 20 80 80}}
    list [lindex [cacimo::inv::innermost [list n $outer p $inner] $target] 0] \
        [lindex [cacimo::inv::innermost [list p $inner n $outer] $target] 0] \
        [cacimo::inv::innermost [list n $outer] {{120 40 140 60}}]
} -result {p p {}}

test inv-39.8 {a well ring that nothing can name fails} -body {
    set layers [dict create dnwell {{-10 -10 110 110}} nsubdiff {{-30 -30 130 -20}}]
    set outer {{-30 -30 130 -20} {-30 120 130 130} {-30 -30 -20 130} {120 -30 130 130}}
    dict set layers nsubdiffcont [list {-28 -28 128 -22} {-28 122 128 128} {-28 -28 -22 128} {122 -28 128 128}]
    dict set layers viali [dict get $layers nsubdiffcont]
    cacimo::inv::well $layers {vdd} p $ring $outer {}
} -result {well 0 {cannot name the net of the n-tap ring}}

test inv-39.9 {a well ring on vdd passes, on another port fails} -body {
    set layers [dict create dnwell {{-10 -10 110 110}} nsubdiff {{-30 -30 130 -20}}]
    set outer {{-30 -30 130 -20} {-30 120 130 130} {-30 -30 -20 130} {120 -30 130 130}}
    dict set layers nsubdiffcont [list {-28 -28 128 -22} {-28 122 128 128} {-28 -28 -22 128} {122 -28 128 128}]
    dict set layers viali [dict get $layers nsubdiffcont]
    list [lindex [cacimo::inv::well $layers {vdd vss} p $ring $outer {apply {args {return vdd}}}] 1] \
        [lindex [cacimo::inv::well $layers {vdd vss} p $ring $outer {apply {args {return vss}}}] 2]
} -result {1 {not tied: n-tap ring on vss, not vdd}}

# Magic exits 0 after a script error, so the check must catch its own
test inv-10.2 {no cell to check fails} -body {
    lindex [run_check] 0
} -result 1

test inv-10.3 {a CACIMO_ARGS that is no list of triples fails} -body {
    need_magic
    set ::env(CACIMO_ARGS) [list [file join $root tests cases inv clean_n.mag] array]
    set start [pwd]
    cd $root
    set code [catch {exec magic -dnull -noconsole -rcfile $magicrc cacimo/check_layout.tcl << "" 2>@1}]
    cd $start
    unset ::env(CACIMO_ARGS)
    set code
} -result 1

cleanupTests
