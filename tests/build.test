# Cell builds through Magic
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

source [file join $here helpers.tcl]

set absent [missing magic {libs.tech/magic/sky130A.magicrc}]

# Build CELL from DICTFILE into OUTDIR and return {exit-code stderr-lines}.
# Magic is run from the repository root because build.tcl is given relative.
proc build {dictfile cell outdir} {
    need $::absent
    set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set ::env(CACIMO_ARGS) [list $dictfile $cell $outdir]
    close [file tempfile errors cacimo]
    set start [pwd]
    cd $::root
    try {
        set code 0
        if {[catch {
            exec magic -dnull -noconsole -rcfile $magicrc cacimo/build.tcl << "" 2> $errors
        } message options]} {
            lassign [dict get $options -errorcode] kind pid status
            set code [expr {$kind eq "CHILDSTATUS" ? $status : "none: $message"}]
        }
        set handle [open $errors]
        set lines [split [string trimright [read $handle] \n] \n]
        close $handle
    } finally {
        cd $start
        file delete $errors
        unset ::env(CACIMO_ARGS)
    }
    list $code $lines
}

proc files {dir} {
    glob -nocomplain -directory $dir *
}

proc read_binary {path} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    return $data
}

# A build that cannot run must not look like a pass.
test build-0.1 {magic and the sky130A magicrc are present} -body {
    set absent
} -result {}

# Bad dicts
test build-1.1 {bad ratio exits 1 with one error line} -setup {
    set out [scratch]
} -body {
    lassign [build [file join $here cases bad_ratio.tcl] bad_ratio $out] code lines
    list $code [llength $lines] [regexp {^error: .*ratio.*0\.99} [lindex $lines 0]] [files $out]
} -cleanup {
    file delete -force $out
} -result {1 1 1 {}}

test build-1.2 {garbled dict exits non-zero and writes nothing} -setup {
    set out [scratch]
} -body {
    lassign [build [file join $here cases unbalanced.tcl] unbalanced $out] code lines
    list [expr {$code != 0}] [string match error:* [lindex $lines 0]] [files $out]
} -cleanup {
    file delete -force $out
} -result {1 1 {}}

test build-1.3 {odd-length dict exits non-zero and writes nothing} -setup {
    set out [scratch]
} -body {
    lassign [build [file join $here cases odd_list.tcl] odd_list $out] code lines
    list [expr {$code != 0}] [string match error:* [lindex $lines 0]] [files $out]
} -cleanup {
    file delete -force $out
} -result {1 1 {}}

test build-1.4 {missing dict exits non-zero and writes nothing} -setup {
    set out [scratch]
} -body {
    lassign [build [file join $here cases missing.tcl] missing $out] code lines
    list [expr {$code != 0}] [string match error:* [lindex $lines 0]] [files $out]
} -cleanup {
    file delete -force $out
} -result {1 1 {}}

test build-1.5 {cell not set by the dict file} -setup {
    set out [scratch]
} -body {
    lassign [build [file join $root cells mirror_n.tcl] mirror_x $out] code lines
    list [expr {$code != 0}] [string match error:* [lindex $lines 0]] [files $out]
} -cleanup {
    file delete -force $out
} -result {1 1 {}}

# Bad follower pairs: one error line that names the key and its value
foreach {number cell key value} {
    6 sf_nokit device nokit
    7 sf_unequal pattern ABBA/BAAA
    8 sf_ragged pattern ABBA/BAA
} {
    test build-1.$number "$cell exits 1 with one error line on its $key" -setup {
        set out [scratch]
    } -body {
        lassign [build [file join $here cases $cell.tcl] $cell $out] code lines
        list $code [llength $lines] [string match "error: $cell: $key = $value *" [lindex $lines 0]] [files $out]
    } -cleanup {
        file delete -force $out
    } -result {1 1 1 {}}
}

# Bad resistor dicts
foreach {number name key value} {
    9 bad_res_device device nokit
    10 bad_res_length l 9.652
    11 bad_res_units units 3
} {
    test build-1.$number "$name exits 1 with one error line naming $key and writes nothing" -setup {
        set out [scratch]
    } -body {
        lassign [build [file join $here cases $name.tcl] $name $out] code lines
        list $code [llength $lines] [string match "error: $name: $key = $value *" [lindex $lines 0]] [files $out]
    } -cleanup {
        file delete -force $out
    } -result {1 1 1 {}}
}

# A single row is kept within the latch-up reach by the ring's long sides,
# so only a tall finger can leave diffusion out of reach
test build-1.12 {fet_tall exits 1 with one error line on its w and writes nothing} -setup {
    set out [scratch]
} -body {
    lassign [build [file join $here cases fet_tall.tcl] fet_tall $out] code lines
    list $code [llength $lines] [string match "error: fet_tall: w = 40 *latch-up reach*" [lindex $lines 0]] [files $out]
} -cleanup {
    file delete -force $out
} -result {1 1 1 {}}

test build-1.13 {fet_long, 64 fingers of the tallest width in reach, builds} -setup {
    set out [scratch]
} -body {
    lassign [build [file join $here cases fet_long.tcl] fet_long $out] code lines
    list $code $lines [file exists [file join $out fet_long.mag]]
} -cleanup {
    file delete -force $out
} -result {0 {} 1}

# Bad MOSFET resistor dicts
foreach {number name key value} {
    14 rmos_nokit device nokit
    15 rmos_units_0 units 0
    16 rmos_series_0 series 0
} {
    test build-1.$number "$name exits 1 with one error line naming $key and writes nothing" -setup {
        set out [scratch]
    } -body {
        lassign [build [file join $here cases $name.tcl] $name $out] code lines
        list $code [llength $lines] [string match "error: $name: $key = $value *" [lindex $lines 0]] [files $out]
    } -cleanup {
        file delete -force $out
    } -result {1 1 1 {}}
}

# Repeat builds
test build-2.1 {mirror_n builds the same twice} -setup {
    set first [scratch]
    set second [scratch]
} -body {
    set dictfile [file join $root cells mirror_n.tcl]
    lassign [build $dictfile mirror_n $first] code1 lines1
    lassign [build $dictfile mirror_n $second] code2 lines2
    set one [file join $first mirror_n.mag]
    set two [file join $second mirror_n.mag]
    list $code1 $code2 [file exists $one] [expr {[read_binary $one] eq [read_binary $two]}]
} -cleanup {
    file delete -force $first $second
} -result {0 0 1 1}

cleanupTests
