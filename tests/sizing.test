# Hand sizing: the dicts it writes, its inputs, its gain prediction against
# ngspice, and the studies' model loader against the sign-off's
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set size [file join $root sizing size.tcl]

source [file join $here helpers.tcl]
source [file join $root sizing study runner.tcl]

# Run a copy of size.tcl and mismatch.tcl beside PARAMS (text, or "" for none); return {exit-code output}
proc size_with {params} {
    set dir [scratch]
    file copy $::size [file join $dir size.tcl]
    file copy [file join $::root sizing mismatch.tcl] [file join $dir mismatch.tcl]
    if {$params ne ""} {
        write_file [file join $dir params.txt] $params
    }
    set code [catch {exec tclsh [file join $dir size.tcl] [file join $dir cccs.tcl] 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    list $code [lindex [split $output \n] end]
}

set committed_params [read_file [file join $root sizing params.txt]]

test sizing-1.1 {cells/cccs.tcl is what size.tcl writes} -body {
    set dir [scratch]
    exec tclsh $size [file join $dir cccs.tcl]
    expr {[read_file [file join $dir cccs.tcl]] eq [read_file [file join $root cells cccs.tcl]]}
} -result 1

test sizing-1.2 {every dict it writes names a primitive and a device} -body {
    lappend ::auto_path $root
    package require cacimo
    set bad {}
    dict for {name spec} [cacimo::read_cells [file join $root cells cccs.tcl]] {
        if {![dict exists $spec primitive] || ![dict exists $spec device]} {
            lappend bad $name
        }
    }
    set bad
} -result {}

test sizing-2.1 {missing parameter file fails} -body {
    size_with ""
} -match glob -result {1 {size: * is missing; run tclsh sizing/params.tcl}}

test sizing-2.2 {a corner missing from the parameters fails} -body {
    size_with [join [lrange [split $committed_params \n] 0 end-2] \n]
} -match glob -result {1 {size: *params.txt has no dict for ff}}

test sizing-2.3 {a garbled number fails} -body {
    size_with [regsub {f_gm [0-9.e-]+} $committed_params {f_gm 0.8m}]
} -result {1 {size: f_gm at tt is not a number: 0.8m}}

test sizing-2.4 {a missing parameter fails} -body {
    size_with [regsub {rmos_kp [0-9.e-]+ } $committed_params {}]
} -result {1 {size: sizing/params.txt has no rmos_kp at tt}}

test sizing-2.6 {a parameter file without its bias points fails} -body {
    size_with [regsub {\nset bias \{[^\n]*\}} $committed_params {}]
} -match glob -result {1 {size: *params.txt has no bias points (ib, vcm)}}

test sizing-2.5 {a parameter file that does not parse fails} -body {
    lindex [size_with "set params(tt) \{rmos_kp"] 0
} -result 1

# Prediction against ngspice at tt, with the outputs held at the input level.
# iin drives +I into iinp and -I out of iinn, so a step of 1 uA is 2 uA differential.
set netlist [file join $root build spice cccs.spice]
set absent [missing ngspice {libs.tech/combined/sky130.lib.spice}]
if {![file readable $netlist]} {
    lappend absent "the block's netlist build/spice/cccs.spice (make netlists)"
}

test sizing-3.0 {ngspice, the kit's models and the block's netlist are present} -body {
    set absent
} -result {}

proc simulated_gains {} {
    need $::absent
    set dir [scratch]
    write_file [file join $dir .spiceinit] [study::spiceinit]\n
    write_file [file join $dir deck.sp] [string map [list @HEADER@ [study::header [dict get $study::corners tt]] \
        @NETLIST@ $::netlist] {* cccs gain at two vctrl levels
@HEADER@
.include @NETLIST@
vdd vdd 0 1.5
vss vss 0 0
ibias vdd ibias 10u
vctrl vctrl 0 1.5
iin iinn iinp 0
voutp ioutp 0 0.5
voutn ioutn 0 0.5
xdut vdd vss iinp iinn ioutp ioutn vctrl ibias cccs
.control
op
let level = v(iinp)
alter voutp dc = level
alter voutn dc = level
foreach vc 1.5 1.2
  alter vctrl dc = $vc
  alter iin dc = -0.5u
  op
  let low = i(voutp) - i(voutn)
  set low_value = "$&low"
  alter iin dc = 0.5u
  op
  let gain = (i(voutp) - i(voutn) - $low_value) / 2u
  echo "simulated $vc = $&gain"
end
.endc
.end
}]
    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    set gains {}
    foreach line [split $output \n] {
        if {[regexp {^simulated ([0-9.]+) = (\S+)$} $line -> vctrl gain]} {
            dict set gains $vctrl $gain
        }
    }
    if {[dict size $gains] != 2} {
        error "ngspice printed no gains (exit $code):\n$output"
    }
    return $gains
}

proc predicted_gains {} {
    set dir [scratch]
    set output [exec tclsh $::size [file join $dir cccs.tcl]]
    set gains {}
    foreach line [split $output \n] {
        if {[regexp {^gain_tt_([0-9])p([0-9]) = (\S+)$} $line -> whole tenth gain]} {
            dict set gains $whole.$tenth $gain
        }
    }
    return $gains
}

# Relative error of a prediction, as a number both ways round
proc relative_error {predicted simulated} {
    if {![string is double -strict $predicted] || ![string is double -strict $simulated] || $simulated == 0} {
        error "cannot compare $predicted with $simulated"
    }
    expr {abs($predicted - $simulated) / abs($simulated)}
}

test sizing-3.1 {relative error: a case just inside 10 % and one just past it} -body {
    list [expr {[relative_error 1.0999 1.0] < 0.10}] [expr {[relative_error 1.1001 1.0] < 0.10}] \
        [expr {[relative_error 0.9001 1.0] < 0.10}] [expr {[relative_error 0.8999 1.0] < 0.10}]
} -result {1 0 1 0}

test sizing-3.2 {relative error: a missing or garbled figure fails} -body {
    list [catch {relative_error "" 1.0}] [catch {relative_error 1.0 nan}] [catch {relative_error 1.0 0}]
} -result {1 1 1}

test sizing-3.3 {predicted gain at tt within 10 % of ngspice at vctrl 1.5 and 1.2 V} -body {
    set predicted [predicted_gains]
    set simulated [simulated_gains]
    set result {}
    foreach vctrl {1.5 1.2} {
        lappend result $vctrl [expr {[relative_error [dict get $predicted $vctrl] [dict get $simulated $vctrl]] < 0.10}]
    }
    set result
} -result {1.5 1 1.2 1}

# Study model loader
proc signoff_header {corner} {
    global headers
    if {![info exists headers]} {
        need [concat $::absent [missing signoff]]
        set start [pwd]
        cd $::root
        try {
            set headers [execute signoff sim signoff/cccs.toml supply --schematic --corner tt,ss,ff \
                --out [file join build tests sizing headers] 2>@1]
        } finally {
            cd $start
        }
    }
    set deck [file join $::root build tests sizing headers spec supply $corner run.sp]
    if {![file readable $deck]} {
        error "signoff sim wrote no $deck:\n[lindex $headers 1]"
    }
    set lines [lmap line [split [read_file $deck] \n] {string trimright $line}]
    lrange $lines 1 [lsearch -glob $lines ".param vdd=*"]
}

test loader-1.1 {the header of tt, ss and ff is the one signoff sim writes} -body {
    set differ {}
    foreach corner {tt ss ff} {
        foreach mine [split [study::header [dict get $study::corners $corner]] \n] theirs [signoff_header $corner] {
            if {$mine ne $theirs} {
                lappend differ "$corner: '$mine' against '$theirs'"
            }
        }
    }
    set differ
} -result {}

test loader-1.2 {a res other than nom, low or high fails} -body {
    list [catch {study::header {fet tt res typ cap typ temp 27 vdd 1.5}} message] $message
} -result {1 {corner res must be nom, low or high, not 'typ'}}

test loader-1.3 {res and cap that do not move together fail} -body {
    list [catch {study::header {fet ss res low cap nom temp 85 vdd 1.4}} message] $message
} -result {1 {the kit moves res and cap together: both nom, or each low or high}}

test loader-1.4 {a missing model library fails} -setup {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) [scratch]
} -body {
    list [catch {study::header [dict get $study::corners tt]} message] $message
} -cleanup {
    file delete -force $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    array set ::env $saved
} -match glob -result {1 {no model library */sky130A/libs.tech/combined/sky130.lib.spice}}

test loader-1.5 {a seed reads the mismatch section and sets the seed} -body {
    need [missing {} {libs.tech/combined/sky130.lib.spice}]
    set lines [split [study::header [dict get $study::corners tt] 7] \n]
    list [expr {".param MC_MM_SWITCH=1" in $lines}] [expr {".param MC_MM_SWITCH=0" in $lines}] \
        [lsearch -inline -glob $lines ".option seed=*"]
} -result {1 0 {.option seed=7 klu}}

cleanupTests
