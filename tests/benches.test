# Bench decks, the gain trim and the tune post script
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches run.tcl]

set netlist [file join $root build spice cccs.spice]
set post [file join $root benches tune.tcl]
set runs [file join $root build benches tests]

set models ""
if {[info exists ::env(PDK_ROOT)]} {
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_fet.spice]
}
testConstraint ngspice [expr {[llength [auto_execok ngspice]] && [file readable $models]}]

source [file join $here helpers.tcl]

# Run the tune post script and return {exit-code stdout}
proc tune_post {args} {
    set code 0
    if {[catch {exec tclsh $::post {*}$args 2>/dev/null} output options]} {
        lassign [dict get $options -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : "none: $output"}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    list $code $output
}

# Sweep file for vctrl from 0 in 50 mV steps
proc sweep {folder gains} {
    set lines {}
    set index 0
    foreach gain $gains {
        lappend lines [format "%.10e %s" [expr {$index * 0.05}] $gain]
        incr index
    }
    write_file [file join $folder tune.dat] [join $lines \n]\n
}

# 31 points for vdd = 1.5 V: flat below threshold, then rising
set flat_part {0.021 0.021 0.021 0.021 0.021 0.021 0.021 0.021 0.021 0.021 0.021 0.021 0.021 0.021 0.021 0.021}
set rising {0.03 0.08 0.2 0.5 1.0 1.5 2.0 2.5 2.9 3.3 3.7 4.1 4.4 4.7 5.0}
set reversed {0.03 0.08 0.2 0.5 1.0 1.5 2.0 1.9 2.9 3.3 3.7 4.1 4.4 4.7 5.0}

# Tune post script
test tune-1.1 {rising sweep gives its ends and monotonic 1} -setup {
    set folder [scratch]
} -body {
    tune_post [sweep $folder [concat $flat_part $rising]] 1.5
} -cleanup {
    file delete -force $folder
} -result {0 {gain_low = 0.021
gain_high = 5
monotonic = 1}}

test tune-1.2 {reversal after the flat stretch gives monotonic 0} -setup {
    set folder [scratch]
} -body {
    tune_post [sweep $folder [concat $flat_part $reversed]] 1.5
} -cleanup {
    file delete -force $folder
} -result {0 {gain_low = 0.021
gain_high = 5
monotonic = 0}}

test tune-1.3 {reversal before the flat stretch gives monotonic 0} -setup {
    set folder [scratch]
} -body {
    tune_post [sweep $folder [lreverse [concat $flat_part $reversed]]] 1.5
} -cleanup {
    file delete -force $folder
} -result {0 {gain_low = 0.021
gain_high = 5
monotonic = 0}}

test tune-1.4 {falling sweep is monotonic too} -setup {
    set folder [scratch]
} -body {
    tune_post [sweep $folder [lreverse [concat $flat_part $rising]]] 1.5
} -cleanup {
    file delete -force $folder
} -result {0 {gain_low = 0.021
gain_high = 5
monotonic = 1}}

test tune-1.5 {noise under 0.1 in the flat stretch is not a reversal} -setup {
    set folder [scratch]
    set noisy {0.021 -0.004 0.05 0.002 0.09 0.01 0.021 0.07 0.03 0.099 0.0 0.04 0.021 0.08 0.02 0.06}
} -body {
    tune_post [sweep $folder [concat $noisy $rising]] 1.5
} -cleanup {
    file delete -force $folder
} -result {0 {gain_low = -0.004
gain_high = 5
monotonic = 1}}

test tune-1.6 {a dip that reaches 0.1 is a reversal} -setup {
    set folder [scratch]
    set dipped {0.021 0.021 0.021 0.021 0.021 0.021 0.021 0.021 0.021 0.021 0.021 0.021 0.021 0.021 0.15 0.1}
} -body {
    tune_post [sweep $folder [concat $dipped $rising]] 1.5
} -cleanup {
    file delete -force $folder
} -result {0 {gain_low = 0.021
gain_high = 5
monotonic = 0}}

test tune-1.7 {SIGNOFF_DIR and SIGNOFF_VDD stand in for the arguments} -setup {
    set folder [scratch]
    sweep $folder [concat $flat_part $rising]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDD) 1.5
} -body {
    tune_post
} -cleanup {
    unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    file delete -force $folder
} -result {0 {gain_low = 0.021
gain_high = 5
monotonic = 1}}

# Bad sweep files: non-zero exit and no figure
test tune-2.1 {missing file} -setup {
    set folder [scratch]
} -body {
    tune_post [file join $folder tune.dat] 1.5
} -cleanup {
    file delete -force $folder
} -result {1 {}}

test tune-2.2 {empty file} -setup {
    set folder [scratch]
} -body {
    tune_post [write_file [file join $folder tune.dat] ""] 1.5
} -cleanup {
    file delete -force $folder
} -result {1 {}}

test tune-2.3 {garbled number} -setup {
    set folder [scratch]
    set path [sweep $folder [concat $flat_part $rising]]
    write_file $path [string map {" 2.5\n" " 2.5x\n"} [read_file $path]]
} -body {
    tune_post $path 1.5
} -cleanup {
    file delete -force $folder
} -result {1 {}}

test tune-2.4 {a point short} -setup {
    set folder [scratch]
} -body {
    tune_post [sweep $folder [lrange [concat $flat_part $rising] 0 end-1]] 1.5
} -cleanup {
    file delete -force $folder
} -result {1 {}}

test tune-2.5 {NaN gain} -setup {
    set folder [scratch]
} -body {
    tune_post [sweep $folder [lreplace [concat $flat_part $rising] 20 20 nan]] 1.5
} -cleanup {
    file delete -force $folder
} -result {1 {}}

test tune-2.6 {a sweep written for another vdd} -setup {
    set folder [scratch]
} -body {
    tune_post [sweep $folder [concat $flat_part $rising]] 1.4
} -cleanup {
    file delete -force $folder
} -result {1 {}}

# Simulations at tt on the block's schematic netlist, which make writes
test benches-0.1 {ngspice and the sky130A models under PDK_ROOT are present} -body {
    testConstraint ngspice
} -result 1

test benches-0.2 {the block's netlist has been built} -body {
    file readable $netlist
} -result 1

# Each run gets its own folder under build/benches/tests
proc simulate {name deck {params {}}} {
    set folder [file join $::runs $name]
    bench::prepare $deck tt $::netlist $folder $params
    dict set ::started $name [bench::start $folder]
}

# A deck written from TEXT into a fresh run folder
proc deck_file {name text} {
    set folder [file join $::runs $name]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder deck.sp] $text
}

# Wait for every started run; ::outcome(NAME) is {exit-code log}
proc collect {} {
    dict for {name channel} $::started {
        set ::outcome($name) [bench::finish [file join $::runs $name] $channel]
    }
    set ::started {}
}

proc figure {name key} {
    set figures [bench::figures [lindex $::outcome($name) 1]]
    if {![dict exists $figures $key]} {
        return ""
    }
    dict get $figures $key
}

# The gain at vctrl = vdd, measured apart from tune.sp: two grounded input
# sources, output sources turned round, and an AC analysis at 1 kHz.
set check_deck {cccs gain check
xdut vdd vss iinp iinn ioutp ioutn vctrl ibias cccs
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vctrl vctrl 0 {vdd}
ip 0 iinp dc 0 ac 1
in iinn 0 dc 0 ac 1
vsp 0 ioutp -0.55
vsn 0 ioutn -0.55
.control
op
let level = v(iinp)
alter vsp dc = -level
alter vsn dc = -level
ac lin 1 1k 1k
let gain = real(i(vsn) - i(vsp)) / 2
echo "gain_ac = $&gain"
.endc
.end
}

set trim_deck {cccs trim check
xdut vdd vss iinp iinn ioutp ioutn vctrl ibias cccs
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
vctrl vctrl 0 {vdd}
iin iinn iinp 0
voutp ioutp 0 0.55
voutn ioutn 0 0.55
.param gain_target=2.5
.include benches/hold.inc
.include benches/trim.inc
.end
}

set started {}
if {[testConstraint ngspice]} {
    foreach name {tune supply startup} {
        file delete -force [file join $runs $name]
        simulate $name [file join $root benches $name.sp]
    }

    # the startup bench again, with an ibias that never arrives
    set stuck [string map [list "pwl(0 0 1u 10u)" "pwl(0 0 1u 0)" ".include hold.inc" ".include benches/hold.inc"] \
        [read_file [file join $root benches startup.sp]]]
    simulate stuck [deck_file stuck $stuck]
    simulate check [deck_file check $check_deck]
    collect

    # trim targets from the tune sweep
    if {![catch {read_file [file join $runs tune tune.dat]} sweep_text]} {
        set gains [lmap line [split [string trim $sweep_text] \n] {lindex $line 1}]
        set floor [lindex $gains 0]
        set ceiling [lindex $gains end]
        set inside [expr {0.98 * $ceiling}]
        simulate trim_inside [deck_file trim_inside $trim_deck] [list gain_target=$inside]
        simulate trim_above [deck_file trim_above $trim_deck] [list gain_target=[expr {1.02 * $ceiling}]]
        simulate trim_below [deck_file trim_below $trim_deck] [list gain_target=[expr {$floor - 0.01}]]
        collect
    }
}

# The hand sizing puts the gain at vctrl = vdd near 4.6 at tt.
test benches-1.1 {tune runs clean and its post gives a sane range at tt} -constraints ngspice -body {
    set ::env(SIGNOFF_DIR) [file join $runs tune]
    set ::env(SIGNOFF_VDD) 1.5
    try {
        lassign [tune_post] code output
    } finally {
        unset ::env(SIGNOFF_DIR) ::env(SIGNOFF_VDD)
    }
    set figures [bench::figures $output]
    list [lindex $outcome(tune) 0] [bench::errors [lindex $outcome(tune) 1]] $code \
        [expr {[dict get $figures gain_high] > 3 && [dict get $figures gain_high] < 6}] \
        [expr {[dict get $figures gain_low] < 0.1}] [dict get $figures monotonic]
} -result {0 {} 0 1 1 1}

test benches-1.2 {gain at vctrl = vdd is positive, from both measurements} -constraints ngspice -body {
    list [expr {$ceiling > 0}] [expr {[figure check gain_ac] > 0}]
} -result {1 1}

test benches-1.3 {tune and the AC check agree within 2 % at vctrl = vdd} -constraints ngspice -body {
    set gain [figure check gain_ac]
    list [lindex $outcome(check) 0] [expr {abs($ceiling - $gain) < 0.02 * abs($gain)}]
} -result {0 1}

test benches-1.4 {supply current at tt} -constraints ngspice -body {
    set idd [figure supply idd_ma]
    list [lindex $outcome(supply) 0] [bench::errors [lindex $outcome(supply) 1]] [expr {$idd > 0.3 && $idd < 1.5}]
} -result {0 {} 1}

test benches-1.5 {startup settles at tt} -constraints ngspice -body {
    list [lindex $outcome(startup) 0] [bench::errors [lindex $outcome(startup) 1]] [figure startup settled] \
        [expr {[figure startup idd_ua_6us] > 300}]
} -result {0 {} 1 1}

test benches-1.6 {startup reports 0 when ibias never arrives} -constraints ngspice -body {
    list [lindex $outcome(stuck) 0] [figure stuck settled]
} -result {0 0}

# Gain trim
test trim-1.1 {target at 0.98 of the reach is met within 1 %} -constraints ngspice -body {
    set gain [figure trim_inside gain_trim]
    set vctrl [figure trim_inside vctrl_trim]
    list [lindex $outcome(trim_inside) 0] [bench::errors [lindex $outcome(trim_inside) 1]] \
        [expr {abs($gain - $inside) < 0.01 * $inside}] [expr {$vctrl > 0 && $vctrl < 1.5}]
} -result {0 {} 1 1}

test trim-1.2 {target at 1.02 of the reach fails} -constraints ngspice -body {
    set log [lindex $outcome(trim_above) 1]
    list [lindex $outcome(trim_above) 0] [regexp -line {^Error: trim: .* above } $log] [figure trim_above vctrl_trim]
} -result {1 1 {}}

test trim-1.3 {target under the gain at vctrl = 0 fails} -constraints ngspice -body {
    set log [lindex $outcome(trim_below) 1]
    list [lindex $outcome(trim_below) 0] [regexp -line {^Error: trim: .* below } $log] [figure trim_below vctrl_trim]
} -result {1 1 {}}

cleanupTests
