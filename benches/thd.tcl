#!/usr/bin/env tclsh
# Harmonic distortion from the window and the DC sweep that thd.inc writes

namespace eval thd {
    # Harmonics 2 to this one make up THD
    variable highest 9

    # Limits
    variable min_points 64          ;# per period in the window
    variable min_settle 2           ;# periods before the window
    variable min_periods 1          ;# in the window
    variable min_order 5            ;# of the fit
    variable points_per_term 4      ;# in the DC sweep, per fit coefficient
    # wrdata writes nine significant digits, so a fundamental smaller than
    # this part of the largest sample is lost in them
    variable min_fundamental 1e-9

    # Tolerances
    variable step_tolerance 1e-3    ;# of a step, on each time and sweep value
    # ngspice runs the transient on the six-digit step it echoes, so the
    # window misses whole periods by a few parts in 1e6. A window off by a
    # part e of its length leaks about e of the fundamental into each
    # harmonic bin, so 1e-5 leaves the floor near -100 dB.
    variable span_tolerance 1e-5    ;# relative, on the window's length
    variable end_tolerance 1e-6     ;# relative to peak, on the sweep's ends
    # ngspice echoes the setup to six significant digits, so a settle time of
    # exactly the limit can read up to 5e-6 short of it
    variable echo_tolerance 1e-5

    # Samples of the period that drives the fit
    variable fit_points 256
}

# Dict of the six setup values, each one positive
source [file join [file dirname [file normalize [info script]]] post.tcl]

proc thd::read_setup {path} {
    set keys {frequency peak settle step periods order}
    set setup {}
    set number 0
    foreach line [split [post::read_text thd $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 2} {
            error "thd: line $number of $path is not a key and a value: '[string trim $line]'"
        }
        lassign $words key value
        if {$key ni $keys} {
            error "thd: unknown key '$key' in $path"
        }
        if {[dict exists $setup $key]} {
            error "thd: $key given twice in $path"
        }
        if {![post::number $value] || $value <= 0} {
            error "thd: $key is not a positive number in $path: '$value'"
        }
        dict set setup $key [expr {double($value)}]
    }
    foreach key $keys {
        if {![dict exists $setup $key]} {
            error "thd: no $key in $path"
        }
    }
    return $setup
}

# Rows of a two-column wrdata file, as pairs of numbers
proc thd::read_pairs {path} {
    post::read_rows thd $path 2 "two numbers"
}

# Output samples of the window, checked against the setup. linearize writes
# both ends, so the last row repeats the phase of the first and is dropped.
proc thd::window {setup pairs} {
    variable min_points
    variable min_settle
    variable min_periods
    variable step_tolerance
    variable span_tolerance
    variable echo_tolerance
    set frequency [dict get $setup frequency]
    set settle [dict get $setup settle]
    set step [dict get $setup step]
    set periods [dict get $setup periods]

    # Setup
    if {$settle * $frequency < $min_settle * (1.0 - $echo_tolerance)} {
        error "thd: settling of [format %.6g [expr {$settle * $frequency}]] periods, at least $min_settle needed"
    }
    if {$periods < $min_periods} {
        error "thd: [format %.6g $periods] periods in the window, at least $min_periods needed"
    }
    if {$periods != round($periods)} {
        error "thd: the window holds [format %.6g $periods] periods, not a whole number"
    }
    set exact [expr {$periods / ($frequency * $step)}]
    set count [expr {round($exact)}]
    if {$count < $min_points * $periods} {
        error "thd: [format %.6g [expr {$count / $periods}]] points per period, at least $min_points needed"
    }
    if {abs($exact / $count - 1.0) > $span_tolerance} {
        error "thd: [format %.6g $periods] periods are [format %.10g $exact] steps, not a whole number"
    }

    # Times
    if {[llength $pairs] != $count + 1} {
        error "thd: [llength $pairs] rows in the window, [expr {$count + 1}] expected"
    }
    set first [lindex $pairs 0 0]
    if {abs($first - $settle) > $step_tolerance * $step} {
        error "thd: the window starts at [format %.6g $first] s, not at the settling time [format %.6g $settle] s"
    }
    even $pairs $step s "the window"
    set span [expr {([lindex $pairs end 0] - $first) * $frequency}]
    if {abs($span / $periods - 1.0) > $span_tolerance} {
        error "thd: the window spans [format %.10g $span] periods, not [format %.6g $periods]"
    }

    lmap pair [lrange $pairs 0 end-1] {lindex $pair 1}
}

# Every first column of PAIRS one STEP (in UNIT) after the one before
proc thd::even {pairs step unit what} {
    variable step_tolerance
    set row 1
    foreach before [lrange $pairs 0 end-1] after [lrange $pairs 1 end] {
        set taken [expr {[lindex $after 0] - [lindex $before 0]}]
        if {abs($taken - $step) > $step_tolerance * $step} {
            error "thd: uneven step of [format %.6g $taken] $unit before row $row of $what, [format %.6g $step] $unit expected"
        }
        incr row
    }
}

# DC sweep checked against the setup: from -peak to +peak in equal steps,
# with enough points for the fit
proc thd::sweep {setup pairs} {
    variable min_order
    variable points_per_term
    variable end_tolerance
    set peak [dict get $setup peak]
    set order [dict get $setup order]

    if {$order < $min_order} {
        error "thd: fit of order [format %.6g $order], at least $min_order needed"
    }
    if {$order != round($order)} {
        error "thd: fit of order [format %.6g $order], not a whole number"
    }
    set needed [expr {$points_per_term * (round($order) + 1)}]
    if {[llength $pairs] < $needed} {
        error "thd: [llength $pairs] points in the DC sweep, at least $needed needed for order [format %.0f $order]"
    }

    set low [lindex $pairs 0 0]
    set high [lindex $pairs end 0]
    if {abs($low + $peak) > $end_tolerance * $peak || abs($high - $peak) > $end_tolerance * $peak} {
        error "thd: the DC sweep runs from [format %.9g $low] to [format %.9g $high] A, not from -peak to +peak [format %.6g $peak] A"
    }
    set step [expr {($high - $low) / ([llength $pairs] - 1)}]
    even $pairs $step A "the DC sweep"
    return $pairs
}

# Amplitudes of harmonics 1 to HIGHEST. The samples must cover exactly
# PERIODS periods of the fundamental, so harmonic h falls on bin h * PERIODS.
proc thd::amplitudes {samples {periods 1} {highest 9}} {
    set count [llength $samples]
    if {$count <= 2 * $highest * $periods} {
        error "thd: need more than [expr {2 * $highest * $periods}] samples, got $count"
    }

    set index 0
    foreach value $samples {
        if {![string is double -strict $value]
                || [catch {expr {abs(double($value)) < 1e300}} finite] || !$finite} {
            error "thd: sample $index is not a number: '$value'"
        }
        incr index
    }

    set pi [expr {acos(-1.0)}]
    set result {}
    for {set harmonic 1} {$harmonic <= $highest} {incr harmonic} {
        set bin [expr {$harmonic * $periods}]
        set re 0.0
        set im 0.0
        set k 0
        foreach value $samples {
            set phase [expr {2.0 * $pi * $bin * $k / $count}]
            set re [expr {$re + $value * cos($phase)}]
            set im [expr {$im - $value * sin($phase)}]
            incr k
        }
        lappend result [expr {2.0 * hypot($re, $im) / $count}]
    }
    return $result
}

# Ratio to dB. A ratio below 1e-15 is rounding noise of an exactly linear
# input, so it is reported as -300 dB instead of failing in log10.
proc thd::db {ratio} {
    if {$ratio < 1e-15} {
        return -300.0
    }
    return [expr {20.0 * log10($ratio)}]
}

# THD over harmonics 2 to HIGHEST, HD2 and HD3, as ratios and in dB
proc thd::figures {samples {periods 1} {highest 9}} {
    variable min_fundamental
    set amplitudes [amplitudes $samples $periods $highest]
    set fundamental [lindex $amplitudes 0]
    set largest [tcl::mathfunc::max {*}[lmap value $samples {expr {abs($value)}}]]
    if {$fundamental <= $min_fundamental * $largest} {
        error "thd: no fundamental in the samples"
    }

    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set power [expr {$power + $amplitude * $amplitude}]
    }
    set thd [expr {sqrt($power) / $fundamental}]
    set hd2 [expr {[lindex $amplitudes 1] / $fundamental}]
    set hd3 [expr {[lindex $amplitudes 2] / $fundamental}]

    return [dict create fundamental $fundamental thd $thd hd2 $hd2 hd3 $hd3 \
        thd_db [db $thd] hd2_db [db $hd2] hd3_db [db $hd3]]
}

# Least-squares coefficients of u^0 to u^ORDER through the points, by
# Householder QR of the Vandermonde matrix. The inputs should lie in [-1, 1].
proc thd::fit {inputs outputs order} {
    set terms [expr {$order + 1}]
    set columns {}
    for {set power 0} {$power < $terms} {incr power} {
        lappend columns [lmap u $inputs {expr {$u ** $power}}]
    }
    set right $outputs

    # Triangularise
    for {set k 0} {$k < $terms} {incr k} {
        set lower [lrange [lindex $columns $k] $k end]
        set norm 0.0
        foreach value $lower {
            set norm [expr {hypot($norm, $value)}]
        }
        set head [lindex $lower 0]
        set diagonal [expr {$head > 0.0 ? -$norm : $norm}]
        set reflector [lreplace $lower 0 0 [expr {$head - $diagonal}]]
        set length 0.0
        foreach value $reflector {
            set length [expr {$length + $value * $value}]
        }

        for {set j $k} {$j < $terms} {incr j} {
            lset columns $j [reflect [lindex $columns $j] $reflector $length $k]
        }
        set right [reflect $right $reflector $length $k]
    }

    # Back substitution
    set coefficients [lrepeat $terms 0.0]
    for {set k [expr {$terms - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $right $k]
        for {set j [expr {$k + 1}]} {$j < $terms} {incr j} {
            set sum [expr {$sum - [lindex $columns $j $k] * [lindex $coefficients $j]}]
        }
        lset coefficients $k [expr {$sum / [lindex $columns $k $k]}]
    }
    return $coefficients
}

# VECTOR with the reflector applied to its rows from FIRST on
proc thd::reflect {vector reflector length first} {
    set dot 0.0
    foreach value [lrange $vector $first end] entry $reflector {
        set dot [expr {$dot + $value * $entry}]
    }
    set scale [expr {2.0 * $dot / $length}]
    set row $first
    foreach entry $reflector {
        lset vector $row [expr {[lindex $vector $row] - $scale * $entry}]
        incr row
    }
    return $vector
}

proc thd::evaluate {coefficients u} {
    set value 0.0
    foreach coefficient [lreverse $coefficients] {
        set value [expr {$value * $u + $coefficient}]
    }
    return $value
}

# THD of the fitted transfer driven by peak * sin(theta), and the RMS fit
# residual as a percent of that drive's fundamental
proc thd::fit_figures {setup pairs {highest 9}} {
    variable fit_points
    set peak [dict get $setup peak]

    set inputs [lmap pair $pairs {expr {[lindex $pair 0] / $peak}}]
    set outputs [lmap pair $pairs {lindex $pair 1}]
    set coefficients [fit $inputs $outputs [expr {round([dict get $setup order])}]]

    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set k 0} {$k < $fit_points} {incr k} {
        lappend samples [evaluate $coefficients [expr {sin(2.0 * $pi * $k / $fit_points)}]]
    }
    set figures [figures $samples 1 $highest]

    set squares 0.0
    foreach u $inputs output $outputs {
        set squares [expr {$squares + ($output - [evaluate $coefficients $u]) ** 2}]
    }
    set residual [expr {sqrt($squares / [llength $inputs])}]
    dict set figures residual_pct [expr {100.0 * $residual / [dict get $figures fundamental]}]
    return $figures
}

# Distance of the two THD figures in dB
proc thd::agreement {first second} {
    expr {abs($first - $second)}
}

proc thd::main {argv} {
    variable highest
    set folder [post::folder thd $argv]

    set setup [read_setup [file join $folder thd_setup.txt]]
    set samples [window $setup [read_pairs [file join $folder thd_tran.dat]]]
    set pairs [sweep $setup [read_pairs [file join $folder thd_dc.dat]]]

    set measured [figures $samples [expr {round([dict get $setup periods])}] $highest]
    set fitted [fit_figures $setup $pairs $highest]

    # Every figure is known before the first is printed
    set fft_db [dict get $measured thd_db]
    set poly_db [dict get $fitted thd_db]
    puts "thd_fft_db = [format %.6g $fft_db]"
    puts "hd2_db = [format %.6g [dict get $measured hd2_db]]"
    puts "hd3_db = [format %.6g [dict get $measured hd3_db]]"
    puts "thd_poly_db = [format %.6g $poly_db]"
    puts "poly_residual_pct = [format %.6g [dict get $fitted residual_pct]]"
    puts "thd_agree_db = [format %.6g [agreement $fft_db $poly_db]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::run thd thd::main $argv
}
