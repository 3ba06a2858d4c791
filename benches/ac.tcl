#!/usr/bin/env tclsh
# Phase lag, bandwidth and peaking from the AC sweep that ac.sp writes

namespace eval ac {
    variable frequency 12e6

    # Limits
    # The phase is taken relative to the first point, which must lie far
    # below every pole of the block.
    variable max_reference 1e3      ;# Hz
    variable min_per_decade 20      ;# points, on every step of the sweep
    # Beyond this the unwrapped phase may have slipped by a whole turn
    variable max_phase_step 90.0    ;# degrees between neighbouring points

    variable step_tolerance 1e-6    ;# relative, on the spacing of the sweep
    # The flat part of the sweep wanders by parts in 1e11, so a gain above the
    # first point by less than this is no peaking
    variable min_peaking 0.001      ;# dB
    variable half_power_db [expr {10.0 * log10(0.5)}]
}

# Rows of frequency, real part and imaginary part of the gain
source [file join [file dirname [file normalize [info script]]] post.tcl]

proc ac::read_sweep {path} {
    post::read_rows ac $path 3 "a frequency and a complex gain"
}

# The sweep's frequencies checked against the limits
proc ac::check_grid {rows} {
    variable frequency
    variable max_reference
    variable min_per_decade
    variable step_tolerance

    if {[llength $rows] < 2} {
        error "ac: [llength $rows] point in the sweep, at least 2 needed"
    }
    set reference [lindex $rows 0 0]
    if {$reference <= 0.0 || $reference > $max_reference * (1.0 + $step_tolerance)} {
        error "ac: the sweep starts at [format %.6g $reference] Hz, not above 0 and at most [format %.6g $max_reference] Hz"
    }
    set widest [expr {1.0 / $min_per_decade}]
    set row 1
    foreach before [lrange $rows 0 end-1] after [lrange $rows 1 end] {
        set low [lindex $before 0]
        set high [lindex $after 0]
        if {$high <= $low} {
            error "ac: the frequency does not rise before row $row of the sweep: [format %.6g $low] Hz, then [format %.6g $high] Hz"
        }
        set decades [expr {log10($high / $low)}]
        if {$decades > $widest * (1.0 + $step_tolerance)} {
            error "ac: a step of [format %.4g $decades] decades before row $row of the sweep, at most $widest allowed"
        }
        incr row
    }
    set last [lindex $rows end 0]
    if {$last < $frequency} {
        error "ac: the sweep ends at [format %.6g $last] Hz, below [format %.6g $frequency] Hz"
    }
}

# Magnitude and phase in degrees, the phase unwrapped along the sweep
proc ac::polar {rows} {
    variable max_phase_step
    set pi [expr {acos(-1.0)}]
    set result {}
    set previous ""
    set row 0
    foreach point $rows {
        lassign $point frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {$magnitude == 0.0} {
            error "ac: no gain at [format %.6g $frequency] Hz"
        }
        set phase [expr {atan2($imaginary, $real) * 180.0 / $pi}]
        if {$previous ne ""} {
            set phase [expr {$phase - 360.0 * round(($phase - $previous) / 360.0)}]
            if {abs($phase - $previous) > $max_phase_step} {
                error "ac: the phase moves by [format %.4g [expr {abs($phase - $previous)}]] degrees before row $row of the sweep, at most $max_phase_step allowed"
            }
        }
        lappend result [list $frequency $magnitude $phase]
        set previous $phase
        incr row
    }
    return $result
}

# Linear interpolation in log frequency between two points {f y}
proc ac::between {first second frequency} {
    lassign $first f1 y1
    lassign $second f2 y2
    set t [expr {log($frequency / $f1) / log($f2 / $f1)}]
    expr {$y1 + $t * ($y2 - $y1)}
}

# Phase lag at FREQUENCY against the first point, in degrees
proc ac::phase_lag {points frequency} {
    set reference [lindex $points 0 2]
    foreach before [lrange $points 0 end-1] after [lrange $points 1 end] {
        if {[lindex $after 0] >= $frequency} {
            set phase [between [list [lindex $before 0] [lindex $before 2]] \
                [list [lindex $after 0] [lindex $after 2]] $frequency]
            return [expr {$reference - $phase}]
        }
    }
    error "ac: the sweep ends below [format %.6g $frequency] Hz"
}

# Gain in dB against the first point
proc ac::relative_db {points} {
    set reference [lindex $points 0 1]
    lmap point $points {expr {20.0 * log10([lindex $point 1] / $reference)}}
}

# Lowest frequency where the gain has fallen to half power, interpolated in
# log frequency and dB
proc ac::bandwidth {points} {
    variable half_power_db
    set levels [relative_db $points]
    for {set k 1} {$k < [llength $points]} {incr k} {
        set level [lindex $levels $k]
        if {$level <= $half_power_db} {
            set f1 [lindex $points $k-1 0]
            set f2 [lindex $points $k 0]
            set l1 [lindex $levels $k-1]
            set t [expr {($half_power_db - $l1) / ($level - $l1)}]
            return [expr {$f1 * ($f2 / $f1) ** $t}]
        }
    }
    error "ac: the gain stays above half power up to [format %.6g [lindex $points end 0]] Hz"
}

# Highest gain over the first point in dB, 0 when none is higher
proc ac::peaking {points} {
    variable min_peaking
    set highest [tcl::mathfunc::max {*}[relative_db $points]]
    expr {$highest < $min_peaking ? 0.0 : $highest}
}

proc ac::main {argv} {
    variable frequency
    set folder [post::folder ac $argv]

    set rows [read_sweep [file join $folder ac.dat]]
    check_grid $rows
    set points [polar $rows]

    # Every figure is known before the first is printed
    set lag [phase_lag $points $frequency]
    set band [bandwidth $points]
    set peak [peaking $points]
    puts "phase_lag_deg = [format %.6g $lag]"
    puts "bandwidth_mhz = [format %.6g [expr {$band / 1e6}]]"
    puts "peaking_db = [format %.6g $peak]"
    puts "gain_lf = [format %.6g [lindex $points 0 1]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::run ac ac::main $argv
}
