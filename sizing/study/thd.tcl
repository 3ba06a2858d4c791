# Harmonic distortion of one period of equally spaced samples

namespace eval thd {}

# Amplitudes of harmonics 1 to HIGHEST. The samples must cover exactly one
# period of the fundamental, the first one at phase zero.
proc thd::amplitudes {samples {highest 9}} {
    set count [llength $samples]
    if {$count <= 2 * $highest} {
        error "thd: need more than [expr {2 * $highest}] samples, got $count"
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
        set re 0.0
        set im 0.0
        set k 0
        foreach value $samples {
            set phase [expr {2.0 * $pi * $harmonic * $k / $count}]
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

# THD over harmonics 2 to HIGHEST and HD3, as ratios and in dB
proc thd::figures {samples {highest 9}} {
    set amplitudes [amplitudes $samples $highest]
    set fundamental [lindex $amplitudes 0]
    if {$fundamental <= 0.0} {
        error "thd: no fundamental in the samples"
    }

    set power 0.0
    foreach amplitude [lrange $amplitudes 1 end] {
        set power [expr {$power + $amplitude * $amplitude}]
    }
    set thd [expr {sqrt($power) / $fundamental}]
    set hd3 [expr {[lindex $amplitudes 2] / $fundamental}]

    return [dict create fundamental $fundamental thd $thd hd3 $hd3 \
        thd_db [db $thd] hd3_db [db $hd3]]
}
