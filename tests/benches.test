# The tune post script, the gain trim, the sign of the gain, the startup
# bench with a stuck bias, a held bias net and a missing net, the ac bench's
# phase against a deck of its own and the signs of the mc bench's figures,
# the decks run by signoff sim
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here helpers.tcl]

set post [file join $root benches tune.tcl]
set netlist [file join $root build spice cccs.spice]

proc tune_post {args} {
    execute tclsh $::post {*}$args 2>/dev/null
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
set absent [missing {ngspice signoff} {libs.tech/combined/sky130.lib.spice}]
if {![file readable $netlist]} {
    lappend absent "the block's netlist build/spice/cccs.spice (make netlists)"
}

test benches-0.1 {ngspice, signoff, the kit's models and the block's netlist are present} -body {
    set absent
} -result {}

# One signoff sim for each NAME, run on first use into build/tests/benches/NAME;
# returns {exit-code output}
proc simulate {name config benches args} {
    global simulated
    if {![info exists simulated($name)]} {
        need $::absent
        set start [pwd]
        cd $::root
        try {
            set simulated($name) [execute signoff sim $config {*}$benches --schematic --corner tt \
                --out [file join build tests benches $name] {*}$args 2>@1]
        } finally {
            cd $start
        }
    }
    return $simulated($name)
}

proc run_folder {name bench} {
    set folders [glob -nocomplain -type d -directory [file join $::root build tests benches $name spec $bench] *]
    if {[llength $folders] != 1} {
        error "signoff sim left [llength $folders] runs of $bench, not one:\n[lindex $::simulated($name) 1]"
    }
    lindex $folders 0
}

proc run_log {name bench {log run.log}} {
    read_file [file join [run_folder $name $bench] $log]
}

# Last value printed as "KEY = value" in the run's log, or in the post
# script's, or ""
proc figure {name bench key {log run.log}} {
    lindex [regexp -all -inline -line "^\\s*$key\\s*=\\s*(\\S+)\\s*$" [run_log $name $bench $log]] end
}

# Gains at vctrl = 0 and at vctrl = vdd from the tune bench's sweep
proc sweep_ends {} {
    simulate tune signoff/cccs.toml tune
    set path [file join [run_folder tune tune] tune.dat]
    if {![file readable $path]} {
        error "the tune bench wrote no tune.dat:\n[lindex $::simulated(tune) 1]"
    }
    set gains [lmap line [split [string trim [read_file $path]] \n] {lindex $line 1}]
    list [lindex $gains 0] [lindex $gains end]
}

proc cases {} {
    simulate cases tests/cases/benches.toml gain_ac
}

proc trim {name target} {
    simulate $name tests/cases/benches.toml trim --at gain_target=[format %.6g $target]
}

# Gain sign
test benches-1.1 {the gain at vctrl = vdd is positive in tune and in the AC run} -body {
    lassign [sweep_ends] floor ceiling
    cases
    list [expr {$ceiling > 0}] [expr {[figure cases gain_ac gain_ac] > 0}]
} -result {1 1}

test benches-1.2 {tune and the AC run agree within 2 % at vctrl = vdd} -body {
    lassign [sweep_ends] floor ceiling
    cases
    set gain [figure cases gain_ac gain_ac]
    expr {abs($ceiling - $gain) < 0.02 * abs($gain)}
} -result 1

# Startup
set bias_nets {vbp vb vcn vcp xs sg body}

# Lines of the case deck CASE that differ from benches/startup.sp once ADDED is taken out
proc startup_differ {case {added {}}} {
    set mine [split [read_file [file join $::here cases $case]] \n]
    if {$added ne ""} {
        set index [lsearch -exact $mine $added]
        if {$index < 0} {
            return "no line '$added'"
        }
        set mine [lreplace $mine $index $index]
    }
    set differ {}
    foreach line $mine bench [split [read_file [file join $::root benches startup.sp]] \n] {
        if {$line ne $bench} {
            lappend differ $line
        }
    }
    return $differ
}

# Exit code, settled, and vcp at the operating point and at 6 us, with vcp
# held at HELD_OP and then at HELD_END
proc startup_held {held_op held_end} {
    set name startup_held_${held_op}_$held_end
    set code [lindex [simulate $name tests/cases/startup.toml startup_vcp_held \
        --at held_op=$held_op --at held_end=$held_end] 0]
    list $code [figure $name startup_vcp_held settled] [figure $name startup_vcp_held vvcp_op] \
        [figure $name startup_vcp_held vvcp_6us]
}

test startup-1.1 {the no-ibias deck differs from the startup bench in its title, ibias and include only} -body {
    startup_differ startup_ibias_off.sp
} -result {{cccs startup with an ibias that never arrives} {ibias vdd ibias dc 10u pwl(0 0 1u 0)} {.include benches/hold.inc}}

test startup-1.2 {the held-vcp deck is the startup bench with its title, one source and its include changed} -body {
    startup_differ startup_vcp_held.sp {vheld xdut.vcp 0 dc {held_op} pwl(0 0 1u {held_end})}
} -result {{cccs startup with vcp held at held_op in the operating point and at held_end after the ramp} {.include benches/hold.inc}}

test startup-1.3 {the missing-net deck reads xdut.bulk in place of xdut.body and changes nothing else but its title and include} -body {
    startup_differ startup_missing_net.sp
} -result {{cccs startup reading a net that the block does not have} {.include benches/hold.inc} {let vbody_op = v(xdut.bulk)} {let vbody_6us = v(xdut.bulk)[last]}}

# The held-vcp tests below judge the vcp lines; every other net must use the same lines
test startup-1.4 {every bias net is read, printed and checked in the lines that vcp uses} -body {
    set lines [split [read_file [file join $root benches startup.sp]] \n]
    set absent {}
    foreach net $bias_nets {
        set vector v$net
        foreach line [list "let ${vector}_op = 0" "let ${vector}_op = v(xdut.$net)" \
                "let ${vector}_6us = v(xdut.$net)\[last\]" "echo \"${vector}_op = \$&${vector}_op\"" \
                "echo \"${vector}_6us = \$&${vector}_6us\""] {
            if {[lsearch -exact $lines $line] < 0} {
                lappend absent $line
            }
        }
        set check "if abs(${vector}_6us - ${vector}_op) > max(0.05 * abs(${vector}_op), 0.01)"
        set index [lsearch -exact $lines $check]
        if {$index < 0 || [lrange $lines $index+1 $index+2] ne {{  let settled = 0} end}} {
            lappend absent $check
        }
    }
    set absent
} -result {}

test startup-2.1 {the startup bench prints every bias net at the operating point and at 6 us} -body {
    set code [lindex [simulate startup signoff/cccs.toml startup] 0]
    set read {}
    foreach net $bias_nets {
        foreach when {op 6us} {
            if {![string is double -strict [figure startup startup v${net}_$when]]} {
                lappend read v${net}_$when
            }
        }
    }
    list $code $read
} -result {0 {}}

test startup-2.2 {startup reports 0 when ibias never arrives} -body {
    set code [lindex [simulate ibias_off tests/cases/startup.toml startup_ibias_off] 0]
    list $code [figure ibias_off startup_ibias_off settled]
} -result {0 0}

# Held vcp. 5 % of 0.3 V is 15 mV, above the 10 mV floor, and 5 % of 0.15 V
# is 7.5 mV, below it.
test startup-3.1 {vcp 16 mV above 0.3 V reads 0} -body {
    startup_held 0.3 0.316
} -result {0 0 0.3 0.316}

test startup-3.2 {vcp 14 mV above 0.3 V reads 1} -body {
    startup_held 0.3 0.314
} -result {0 1 0.3 0.314}

test startup-3.3 {vcp 16 mV below 0.3 V reads 0} -body {
    startup_held 0.3 0.284
} -result {0 0 0.3 0.284}

test startup-3.4 {vcp 11 mV above 0.15 V reads 0} -body {
    startup_held 0.15 0.161
} -result {0 0 0.15 0.161}

test startup-3.5 {vcp 9 mV above 0.15 V reads 1} -body {
    startup_held 0.15 0.159
} -result {0 1 0.15 0.159}

test startup-3.6 {vcp 11 mV below 0.15 V reads 0} -body {
    startup_held 0.15 0.139
} -result {0 0 0.15 0.139}

# The held net alone trips the check, as a branch that fails to start would
test startup-3.7 {with vcp 16 mV above 0.3 V the supply current moves under 1 %} -body {
    startup_held 0.3 0.316
    set name startup_held_0.3_0.316
    set before [figure $name startup_vcp_held idd_ua_op]
    set after [figure $name startup_vcp_held idd_ua_6us]
    expr {abs($after - $before) < 0.01 * abs($before)}
} -result 1

# An unknown vector is an ngspice error, which voids the run even though the
# deck still prints its figures
test startup-4.1 {a deck that reads a net the block does not have fails} -body {
    lassign [simulate missing_net tests/cases/startup.toml startup_missing_net] code output
    list [expr {$code != 0}] [regexp {Error: RHS "v\(xdut\.bulk\)" invalid} $output] \
        [regexp -line {^Error: RHS "v\(xdut\.bulk\)" invalid} [run_log missing_net startup_missing_net]]
} -result {1 1 1}

# Gain trim
test trim-1.1 {target at 0.98 of the reach is met within 1 %} -body {
    lassign [sweep_ends] floor ceiling
    set target [expr {0.98 * $ceiling}]
    set code [lindex [trim trim_inside $target] 0]
    set gain [figure trim_inside trim gain_trim]
    set vctrl [figure trim_inside trim vctrl_trim]
    list $code [expr {abs($gain - $target) < 0.01 * $target}] [expr {$vctrl > 0 && $vctrl < 1.5}]
} -result {0 1 1}

test trim-1.2 {target at 1.02 of the reach fails} -body {
    lassign [sweep_ends] floor ceiling
    set code [lindex [trim trim_above [expr {1.02 * $ceiling}]] 0]
    list [expr {$code != 0}] [regexp -line {^Error: trim: .* above } [run_log trim_above trim]] \
        [figure trim_above trim vctrl_trim]
} -result {1 1 {}}

test trim-1.3 {target under the gain at vctrl = 0 fails} -body {
    lassign [sweep_ends] floor ceiling
    set code [lindex [trim trim_below [expr {$floor - 0.01}]] 0]
    list [expr {$code != 0}] [regexp -line {^Error: trim: .* below } [run_log trim_below trim]] \
        [figure trim_below trim vctrl_trim]
} -result {1 1 {}}

# Phase lag at 12 MHz
test phase-1.1 {the ac bench and a spot AC deck at its trimmed vctrl agree within 0.05 degrees} -body {
    simulate ac signoff/cccs.toml ac --at gain_target=2.1
    set vctrl [figure ac ac vctrl_trim]
    set lag [figure ac ac phase_lag_deg post.log]
    simulate phase_ac tests/cases/benches.toml phase_ac --at vctrl_at=$vctrl
    set spot [figure phase_ac phase_ac phase_lag_deg]
    list [string is double -strict $lag] [string is double -strict $spot] [expr {abs($lag - $spot) < 0.05}]
} -result {1 1 1}

# Offsets and half gains of the mc bench, on the block as drawn, with 1 uA
# more into ioutp, and with the ioutp half made 1 % stronger
proc mc_cases {} {
    simulate mc tests/cases/benches.toml {mc_nominal mc_shifted mc_boosted} --at gain_target=2.5
}

proc mc_figure {bench key} {
    mc_cases
    figure mc $bench $key
}

# Lines of the case deck CASE that differ from benches/mc.sp once ADDED is taken out
proc mc_differ {case added} {
    set mine [split [read_file [file join $::here cases $case]] \n]
    set index [lsearch -exact $mine $added]
    if {$index < 0} {
        return "no line '$added'"
    }
    set differ {}
    foreach line [lreplace $mine $index $index] bench [split [read_file [file join $::root benches mc.sp]] \n] {
        if {$line ne $bench} {
            lappend differ $line
        }
    }
    return $differ
}

test mc-1.1 {the shifted deck is the mc bench with its title, one current into ioutp and its include paths changed} -body {
    mc_differ mc_shifted.sp {ishift 0 ioutp 1u}
} -result {{cccs mc with 1 uA more into ioutp} {.include benches/hold.inc} {.include benches/trim.inc}}

test mc-1.2 {the boosted deck is the mc bench with its title, one controlled source and its include paths changed} -body {
    mc_differ mc_boosted.sp {fboost 0 ioutp voutp 0.01}
} -result {{cccs mc with the ioutp half 1 % stronger} {.include benches/hold.inc} {.include benches/trim.inc}}

test mc-2.1 {1 uA into ioutp adds 1 uA to the differential offset and 0.5 uA to the common mode} -body {
    set diff [expr {[mc_figure mc_shifted offset_diff_ua] - [mc_figure mc_nominal offset_diff_ua]}]
    set cm [expr {[mc_figure mc_shifted offset_cm_ua] - [mc_figure mc_nominal offset_cm_ua]}]
    list [lindex [mc_cases] 0] [expr {abs($diff - 1.0) < 1e-3}] [expr {abs($cm - 0.5) < 1e-3}]
} -result {0 1 1}

test mc-2.2 {on the block as drawn the half gains are equal and add up to the trimmed gain} -body {
    set plus [mc_figure mc_nominal gain_p]
    set minus [mc_figure mc_nominal gain_n]
    list [expr {abs($plus + $minus - [mc_figure mc_nominal gain_trim]) < 1e-4}] [expr {abs($plus - $minus) < 1e-4}] \
        [expr {abs([mc_figure mc_nominal halfgain_mismatch_pct]) < 1e-3}]
} -result {1 1 1}

# The source adds 1 % of ioutp's current, so that half's gain is 1 / 0.99 of
# the other's, and the mismatch is 0.0101 / 1.00505, positive
test mc-2.3 {an ioutp half 1 % stronger reads +1.005 % of half-path mismatch} -body {
    set mismatch [mc_figure mc_boosted halfgain_mismatch_pct]
    set expected [expr {100.0 * (1.0 / 0.99 - 1.0) / ((1.0 / 0.99 + 1.0) / 2.0)}]
    expr {abs($mismatch - $expected) < 0.002}
} -result 1

cleanupTests
