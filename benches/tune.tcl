#!/usr/bin/env tclsh
# Tuning range and monotonicity from the (vctrl, gain) sweep that tune.sp writes

namespace eval tune {
    variable step 0.05
    # Steps whose two gains are both below this size are flat, so that
    # numerical noise with vctrl under threshold is not read as a reversal.
    variable flat 0.1
}

source [file join [file dirname [file normalize [info script]]] post.tcl]

proc tune::fail {message} {
    puts stderr "tune: $message"
    exit 1
}

# List of {vctrl gain} pairs, checked against the sweep from 0 to vdd
proc tune::read_sweep {path vdd} {
    variable step
    if {![file readable $path]} {
        fail "no sweep file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set points {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2 || ![post::number [lindex $words 0]] || ![post::number [lindex $words 1]]} {
            fail "not a vctrl and gain pair: '[string trim $line]' in $path"
        }
        lappend points [lmap word $words {expr {double($word)}}]
    }

    set expected [expr {round($vdd / $step) + 1}]
    if {[llength $points] != $expected} {
        fail "[llength $points] points in $path, $expected expected for vctrl from 0 to $vdd V"
    }
    set index 0
    foreach point $points {
        if {abs([lindex $point 0] - $index * $step) > 1e-6} {
            fail "point $index is at vctrl = [lindex $point 0], not [expr {$index * $step}]"
        }
        incr index
    }
    return $points
}

# 1 when every step that is not flat moves the gain the same way
proc tune::monotonic {gains} {
    variable flat
    set rising 0
    set falling 0
    foreach before [lrange $gains 0 end-1] after [lrange $gains 1 end] {
        if {abs($before) < $flat && abs($after) < $flat} {
            continue
        }
        if {$after > $before} {
            set rising 1
        } elseif {$after < $before} {
            set falling 1
        }
    }
    expr {!($rising && $falling)}
}

proc tune::main {argv} {
    global env
    lassign $argv path vdd
    if {$path eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            fail "give the sweep file, or set SIGNOFF_DIR"
        }
        set path [file join $env(SIGNOFF_DIR) tune.dat]
    }
    if {$vdd eq ""} {
        if {![info exists env(SIGNOFF_VDD)]} {
            fail "give vdd, or set SIGNOFF_VDD"
        }
        set vdd $env(SIGNOFF_VDD)
    }
    if {![post::number $vdd] || $vdd <= 0} {
        fail "vdd is not a positive number: '$vdd'"
    }

    set gains [lmap point [read_sweep $path $vdd] {lindex $point 1}]
    puts "gain_low = [format %.6g [tcl::mathfunc::min {*}$gains]]"
    puts "gain_high = [format %.6g [tcl::mathfunc::max {*}$gains]]"
    puts "monotonic = [monotonic $gains]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    tune::main $argv
}
