# Hand sizing: the dicts it writes, its inputs, and its gain prediction against ngspice
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set size [file join $root sizing size.tcl]

source [file join $here helpers.tcl]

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
set models ""
if {[info exists ::env(PDK_ROOT)]} {
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
}
set netlist [file join $root build spice cccs.spice]
testConstraint ngspice [expr {[llength [auto_execok ngspice]] && [file readable $models]}]

test sizing-3.0 {ngspice, the kit and the block's netlist are present} -body {
    list [testConstraint ngspice] [file readable $netlist]
} -result {1 1}

proc simulated_gains {} {
    set dir [scratch]
    write_file [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    write_file [file join $dir deck.sp] [string map [list @MODELS@ $::models @NETLIST@ $::netlist] {* cccs gain at two vctrl levels
.lib @MODELS@ tt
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

test sizing-3.3 {predicted gain at tt within 10 % of ngspice at vctrl 1.5 and 1.2 V} -constraints ngspice -body {
    set predicted [predicted_gains]
    set simulated [simulated_gains]
    set result {}
    foreach vctrl {1.5 1.2} {
        lappend result $vctrl [expr {[relative_error [dict get $predicted $vctrl] [dict get $simulated $vctrl]] < 0.10}]
    }
    set result
} -result {1.5 1 1.2 1}

cleanupTests
