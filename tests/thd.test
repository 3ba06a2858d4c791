# The THD post script: its DFT and fit against hand calculations, and the
# run files that it refuses
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here helpers.tcl]
source [file join $root benches thd.tcl]

set post [file join $root benches thd.tcl]

# Samples of i = g1 v + g2 v^2 + g3 v^3 with v = A sin(theta)
proc polynomial {g1 g2 g3 amplitude {count 64}} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        set v [expr {$amplitude * sin(2.0 * $pi * $k / $count)}]
        lappend samples [expr {$g1 * $v + $g2 * $v * $v + $g3 * $v * $v * $v}]
    }
    return $samples
}

proc close_to {expected measured tolerance} {
    expr {abs($measured - $expected) <= $tolerance * abs($expected)}
}

# Values near the triode resistor (233 uS, 45 mV)
set g1 233e-6
set amplitude 0.045

# Cubic
# The fundamental also picks up 3 g3 A^3 / 4, so the exact ratio is
# g3 A^2 / (4 g1 + 3 g3 A^2). g3 is large here so that the two forms differ.
test cubic-exact {HD3 of a strong cubic matches the exact hand calculation} -body {
    set g3 [expr {0.1 * $g1 / ($amplitude * $amplitude)}]
    set expected [expr {$g3 * $amplitude**2 / (4.0 * $g1 + 3.0 * $g3 * $amplitude**2)}]
    set hd3 [dict get [thd::figures [polynomial $g1 0 $g3 $amplitude]] hd3]
    close_to $expected $hd3 0.01
} -result 1

test cubic-small {HD3 of a weak cubic matches g3 A^2 / (4 g1)} -body {
    set g3 [expr {0.001 * $g1 / ($amplitude * $amplitude)}]
    set expected [expr {$g3 * $amplitude**2 / (4.0 * $g1)}]
    set hd3 [dict get [thd::figures [polynomial $g1 0 $g3 $amplitude]] hd3]
    close_to $expected $hd3 0.01
} -result 1

test cubic-factor-two {an HD3 off by a factor of 2 fails the comparison} -body {
    set g3 [expr {0.001 * $g1 / ($amplitude * $amplitude)}]
    set expected [expr {$g3 * $amplitude**2 / (4.0 * $g1)}]
    set hd3 [dict get [thd::figures [polynomial $g1 0 $g3 $amplitude]] hd3]
    list [close_to $expected [expr {2.0 * $hd3}] 0.01] [close_to $expected [expr {0.5 * $hd3}] 0.01]
} -result {0 0}

test cubic-thd {with only a cubic, THD equals HD3} -body {
    set g3 [expr {0.01 * $g1 / ($amplitude * $amplitude)}]
    set figures [thd::figures [polynomial $g1 0 $g3 $amplitude]]
    close_to [dict get $figures hd3] [dict get $figures thd] 1e-6
} -result 1

# Quadratic
test quadratic {HD2 of a quadratic is g2 A / (2 g1)} -body {
    set g2 [expr {0.02 * $g1 / $amplitude}]
    set expected [expr {$g2 * $amplitude / (2.0 * $g1)}]
    set figures [thd::figures [polynomial $g1 $g2 0 $amplitude]]
    list [close_to $expected [dict get $figures hd2] 0.01] [close_to $expected [dict get $figures thd] 0.01] \
        [expr {[dict get $figures hd3_db] < -200}]
} -result {1 1 1}

test linear {a linear resistor has no distortion} -body {
    expr {[dict get [thd::figures [polynomial $g1 0 0 $amplitude]] thd_db] < -200}
} -result 1

# Bad input
test missing-input {no samples fail} -body {
    thd::figures {}
} -returnCodes error -match glob -result {thd: need more than 18 samples, got 0}

test short-input {too few samples for harmonic 9 fail} -body {
    thd::figures [lrange [polynomial $g1 0 0 $amplitude] 0 17]
} -returnCodes error -match glob -result {thd: need more than 18 samples, got 18}

test garbled-number {a garbled sample fails} -body {
    thd::figures [lreplace [polynomial $g1 0 0 $amplitude] 5 5 1.2e-0x5]
} -returnCodes error -result {thd: sample 5 is not a number: '1.2e-0x5'}

test not-finite {a nan sample fails} -body {
    thd::figures [lreplace [polynomial $g1 0 0 $amplitude] 7 7 nan]
} -returnCodes error -result {thd: sample 7 is not a number: 'nan'}

test no-fundamental {all-zero samples fail} -body {
    thd::figures [lrepeat 64 0.0]
} -returnCodes error -result {thd: no fundamental in the samples}

test fundamental-limit {a fundamental 1.1e-9 of the largest sample passes} -body {
    set samples [lmap value [polynomial 1.1e-9 0 0 1.0] {expr {1.0 + $value}}]
    close_to 1.1e-9 [dict get [thd::figures $samples] fundamental] 1e-6
} -result 1

test fundamental-short {a fundamental 0.9e-9 of the largest sample fails} -body {
    thd::figures [lmap value [polynomial 0.9e-9 0 0 1.0] {expr {1.0 + $value}}]
} -returnCodes error -result {thd: no fundamental in the samples}

# Several periods
test periods {three periods of a quadratic give the HD2 of one} -body {
    set g2 [expr {0.02 * $g1 / $amplitude}]
    set one [dict get [thd::figures [polynomial $g1 $g2 0 $amplitude 64]] hd2]
    set samples [concat {*}[lrepeat 3 [polynomial $g1 $g2 0 $amplitude 64]]]
    set three [dict get [thd::figures $samples 3] hd2]
    close_to $one $three 1e-9
} -result 1

test periods-short {two periods need more than 36 samples} -body {
    thd::figures [polynomial $g1 0 0 $amplitude 36] 2
} -returnCodes error -result {thd: need more than 36 samples, got 36}

test floor {a ratio below 1e-15 reads -300 dB} -body {
    list [thd::db 0.0] [thd::db 1e-16] [format %.6g [thd::db 1e-14]]
} -result {-300.0 -300.0 -280}

test agreement {the agreement is the same in both orders} -body {
    list [thd::agreement -60.0 -62.5] [thd::agreement -62.5 -60.0]
} -result {2.5 2.5}

# Synthetic runs for the post script

# Setup values as ngspice echoes them. At 1 MHz and 128 points a period,
# every value is exact in the six digits that it prints.
set bench {frequency 1E+06 peak 5E-06 settle 4E-06 step 7.8125E-09 periods 2 order 7}

# Output for a source value x: about 1 % HD2 and 2 % HD3, where the exact
# forms of the hand calculation differ from the first-order ones by 0.5 dB
set terms {2.0 8e3 6.4e9}

proc cubic {x} {
    lassign $::terms first second third
    expr {$first * $x + $second * $x ** 2 + $third * $x ** 3}
}

proc linear {x} {
    expr {2.0 * $x}
}

proc clipped {x} {
    expr {2.0 * max(-3e-6, min(3e-6, $x))}
}

proc flat {x} {
    return 1e-6
}

proc decibels {ratio} {
    expr {20.0 * log10($ratio)}
}

# HD2, HD3 and THD in dB of the cubic for x = A sin(theta). The fundamental
# is g1 A + 3 g3 A^3 / 4, HD2 (g2 A^2 / 2) over it, HD3 (g3 A^3 / 4) over it.
proc hand {amplitude} {
    lassign $::terms first second third
    set fundamental [expr {$first * $amplitude + 3.0 * $third * $amplitude ** 3 / 4.0}]
    set hd2 [expr {$second * $amplitude ** 2 / 2.0 / $fundamental}]
    set hd3 [expr {$third * $amplitude ** 3 / 4.0 / $fundamental}]
    list [decibels $hd2] [decibels $hd3] [decibels [expr {hypot($hd2, $hd3)}]]
}

proc write_setup {folder setup} {
    set lines {}
    dict for {key value} $setup {
        lappend lines "$key $value"
    }
    write_file [file join $folder thd_setup.txt] [join $lines \n]\n
}

# Rows as wrdata writes them
proc write_pairs {path pairs} {
    set lines {}
    foreach pair $pairs {
        lappend lines [format " %.8e  %.8e " {*}$pair]
    }
    write_file $path [join $lines \n]\n
}

# Window times as linearize leaves them, both ends included
proc window_times {setup} {
    set settle [dict get $setup settle]
    set step [dict get $setup step]
    set count [expr {round([dict get $setup periods] / ([dict get $setup frequency] * $step))}]
    set times {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend times [expr {$settle + $k * $step}]
    }
    return $times
}

proc write_window {folder setup times {transfer cubic}} {
    set pi [expr {acos(-1.0)}]
    set peak [dict get $setup peak]
    set frequency [dict get $setup frequency]
    set pairs {}
    foreach time $times {
        lappend pairs [list $time [$transfer [expr {$peak * sin(2.0 * $pi * $frequency * $time)}]]]
    }
    write_pairs [file join $folder thd_tran.dat] $pairs
}

# COUNT source values from -peak to +peak in equal steps
proc sweep_inputs {setup {count 101}} {
    set peak [dict get $setup peak]
    set inputs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend inputs [expr {-$peak + 2.0 * $peak * $k / ($count - 1)}]
    }
    return $inputs
}

proc write_sweep {folder inputs {transfer cubic}} {
    write_pairs [file join $folder thd_dc.dat] [lmap x $inputs {list $x [$transfer $x]}]
}

# A whole run of TRANSFER in FOLDER, with CHANGES to the bench's setup
proc synthetic {folder {changes {}} {transfer cubic}} {
    set setup [dict merge $::bench $changes]
    write_setup $folder $setup
    write_window $folder $setup [window_times $setup] $transfer
    write_sweep $folder [sweep_inputs $setup] $transfer
    return $folder
}

# Exit code and output of the post script on FOLDER, stderr included and the
# folder's path written as FOLDER
proc post {folder} {
    lassign [execute tclsh $::post $folder 2>@1] code output
    list $code [string map [list $folder FOLDER] $output]
}

proc printed {output} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

# Exit code and the names of the figures, or the output of a failed run
proc passes {folder} {
    lassign [post $folder] code output
    if {$code != 0} {
        return [list $code $output]
    }
    list $code [dict keys [printed $output]]
}

set names {thd_fft_db hd2_db hd3_db thd_poly_db poly_residual_pct thd_agree_db}
set passed [list 0 $names]

proc within {expected measured tolerance} {
    expr {abs($measured - $expected) <= $tolerance}
}

# Hand calculations
test thd-1.1 {HD2, HD3 and THD of the window meet the hand calculation to 0.1 dB} -setup {
    set folder [scratch]
} -body {
    set values [printed [lindex [post [synthetic $folder]] 1]]
    lassign [hand 5e-6] hd2 hd3 thd
    list [within $hd2 [dict get $values hd2_db] 0.1] [within $hd3 [dict get $values hd3_db] 0.1] \
        [within $thd [dict get $values thd_fft_db] 0.1]
} -cleanup {
    file delete -force $folder
} -result {1 1 1}

test thd-1.2 {the first-order HD3, g3 A^2 / (4 g1), misses by more than 0.1 dB} -setup {
    set folder [scratch]
} -body {
    set values [printed [lindex [post [synthetic $folder]] 1]]
    lassign $terms first second third
    within [decibels [expr {$third * 5e-6 ** 2 / (4.0 * $first)}]] [dict get $values hd3_db] 0.1
} -cleanup {
    file delete -force $folder
} -result 0

test thd-1.3 {THD of the fit meets the hand calculation to 0.1 dB, with no residual} -setup {
    set folder [scratch]
} -body {
    set values [printed [lindex [post [synthetic $folder]] 1]]
    lassign [hand 5e-6] hd2 hd3 thd
    list [within $thd [dict get $values thd_poly_db] 0.1] \
        [expr {[dict get $values poly_residual_pct] < 1e-4}] \
        [expr {[dict get $values thd_agree_db] < 0.1}]
} -cleanup {
    file delete -force $folder
} -result {1 1 1}

test thd-1.4 {the deck's own setup, as ngspice echoes it, meets the hand calculation} -setup {
    set folder [scratch]
    set deck {frequency 2.4E+06 peak 5E-06 settle 1.66667E-06 step 3.25521E-09 periods 2 order 7}
} -body {
    set values [printed [lindex [post [synthetic $folder $deck]] 1]]
    lassign [hand 5e-6] hd2 hd3 thd
    list [within $thd [dict get $values thd_fft_db] 0.1] [within $thd [dict get $values thd_poly_db] 0.1]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test thd-1.5 {a linear block shows no distortion either way} -setup {
    set folder [scratch]
} -body {
    set values [printed [lindex [post [synthetic $folder {} linear]] 1]]
    list [expr {[dict get $values thd_fft_db] < -120}] [expr {[dict get $values thd_poly_db] < -120}]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test thd-1.6 {a clipped transfer shows in the fit residual} -setup {
    set folder [scratch]
} -body {
    set values [printed [lindex [post [synthetic $folder {} clipped]] 1]]
    expr {[dict get $values poly_residual_pct] > 0.1}
} -cleanup {
    file delete -force $folder
} -result 1

test thd-1.7 {SIGNOFF_DIR stands in for the folder} -setup {
    set folder [synthetic [scratch]]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    lassign [execute tclsh $post 2>@1] code output
    list $code [dict keys [printed $output]]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    file delete -force $folder
} -result $passed

test thd-1.8 {no folder and no SIGNOFF_DIR fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    execute tclsh $post 2>@1
} -cleanup {
    array set ::env $saved
} -result {1 {thd: give the run folder, or set SIGNOFF_DIR}}

# Window limits
test thd-2.1 {64 points per period pass} -setup {
    set folder [scratch]
} -body {
    passes [synthetic $folder {step 1.5625E-08}]
} -cleanup {
    file delete -force $folder
} -result $passed

test thd-2.2 {63 points per period fail} -setup {
    set folder [scratch]
} -body {
    post [synthetic $folder [list step [expr {1.0 / 63e6}]]]
} -cleanup {
    file delete -force $folder
} -result {1 {thd: 63 points per period, at least 64 needed}}

test thd-2.3 {settling for exactly 2 periods passes} -setup {
    set folder [scratch]
} -body {
    passes [synthetic $folder {settle 2E-06}]
} -cleanup {
    file delete -force $folder
} -result $passed

test thd-2.4 {2 periods echoed 5e-6 short pass} -setup {
    set folder [scratch]
} -body {
    passes [synthetic $folder {settle 1.99999E-06}]
} -cleanup {
    file delete -force $folder
} -result $passed

test thd-2.5 {2 periods less 2e-5 fail} -setup {
    set folder [scratch]
} -body {
    post [synthetic $folder {settle 1.99996E-06}]
} -cleanup {
    file delete -force $folder
} -result {1 {thd: settling of 1.99996 periods, at least 2 needed}}

test thd-2.6 {one period in the window passes} -setup {
    set folder [scratch]
} -body {
    passes [synthetic $folder {periods 1}]
} -cleanup {
    file delete -force $folder
} -result $passed

test thd-2.7 {half a period fails} -setup {
    set folder [scratch]
} -body {
    post [synthetic $folder {periods 0.5}]
} -cleanup {
    file delete -force $folder
} -result {1 {thd: 0.5 periods in the window, at least 1 needed}}

test thd-2.8 {2.5 periods fail} -setup {
    set folder [scratch]
} -body {
    post [synthetic $folder {periods 2.5}]
} -cleanup {
    file delete -force $folder
} -result {1 {thd: the window holds 2.5 periods, not a whole number}}

test thd-2.9 {a step that leaves part of a step over the periods fails} -setup {
    set folder [scratch]
} -body {
    post [synthetic $folder [list step [expr {1.0 / 128.4e6}]]]
} -cleanup {
    file delete -force $folder
} -result {1 {thd: 2 periods are 256.8 steps, not a whole number}}

test thd-2.10 {a window a row short fails} -setup {
    set folder [synthetic [scratch]]
} -body {
    write_window $folder $bench [lrange [window_times $bench] 0 end-1]
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {thd: 256 rows in the window, 257 expected}}

test thd-2.11 {a window a row long fails} -setup {
    set folder [synthetic [scratch]]
} -body {
    set times [window_times $bench]
    write_window $folder $bench [linsert $times end [expr {[lindex $times end] + 7.8125e-9}]]
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {thd: 258 rows in the window, 257 expected}}

# Times moved by a fraction of a step
proc shifted {setup fraction {row ""}} {
    set shift [expr {$fraction * [dict get $setup step]}]
    set times [window_times $setup]
    if {$row eq ""} {
        return [lmap time $times {expr {$time + $shift}}]
    }
    lset times $row [expr {[lindex $times $row] + $shift}]
    return $times
}

test thd-2.12 {a start 0.9e-3 of a step late passes} -setup {
    set folder [synthetic [scratch]]
} -body {
    write_window $folder $bench [shifted $bench 0.9e-3]
    passes $folder
} -cleanup {
    file delete -force $folder
} -result $passed

test thd-2.13 {a start 1.1e-3 of a step late fails} -setup {
    set folder [synthetic [scratch]]
} -body {
    write_window $folder $bench [shifted $bench 1.1e-3]
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {thd: the window starts at 4.00001e-06 s, not at the settling time 4e-06 s}}

test thd-2.14 {a row 0.9e-3 of a step off passes} -setup {
    set folder [synthetic [scratch]]
} -body {
    write_window $folder $bench [shifted $bench 0.9e-3 100]
    passes $folder
} -cleanup {
    file delete -force $folder
} -result $passed

test thd-2.15 {a row 1.1e-3 of a step off fails} -setup {
    set folder [synthetic [scratch]]
} -body {
    write_window $folder $bench [shifted $bench 1.1e-3 100]
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {thd: uneven step of 7.82109e-09 s before row 100 of the window, 7.8125e-09 s expected}}

# Times stretched from the start
proc stretched {setup fraction} {
    set settle [dict get $setup settle]
    lmap time [window_times $setup] {expr {$settle + ($time - $settle) * (1.0 + $fraction)}}
}

test thd-2.16 {a window 0.5e-5 longer than its periods passes} -setup {
    set folder [synthetic [scratch]]
} -body {
    write_window $folder $bench [stretched $bench 0.5e-5]
    passes $folder
} -cleanup {
    file delete -force $folder
} -result $passed

test thd-2.17 {a window 2e-5 longer than its periods fails} -setup {
    set folder [synthetic [scratch]]
} -body {
    write_window $folder $bench [stretched $bench 2e-5]
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {thd: the window spans 2.00004 periods, not 2}}

# DC sweep and fit limits
test thd-3.1 {a fit of order 5 passes} -setup {
    set folder [scratch]
} -body {
    passes [synthetic $folder {order 5}]
} -cleanup {
    file delete -force $folder
} -result $passed

test thd-3.2 {a fit of order 4 fails} -setup {
    set folder [scratch]
} -body {
    post [synthetic $folder {order 4}]
} -cleanup {
    file delete -force $folder
} -result {1 {thd: fit of order 4, at least 5 needed}}

test thd-3.3 {a fit of order 5.5 fails} -setup {
    set folder [scratch]
} -body {
    post [synthetic $folder {order 5.5}]
} -cleanup {
    file delete -force $folder
} -result {1 {thd: fit of order 5.5, not a whole number}}

test thd-3.4 {32 points for order 7 pass} -setup {
    set folder [synthetic [scratch]]
} -body {
    write_sweep $folder [sweep_inputs $bench 32]
    passes $folder
} -cleanup {
    file delete -force $folder
} -result $passed

test thd-3.5 {31 points for order 7 fail} -setup {
    set folder [synthetic [scratch]]
} -body {
    write_sweep $folder [sweep_inputs $bench 31]
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {thd: 31 points in the DC sweep, at least 32 needed for order 7}}

test thd-3.6 {ends 0.5e-6 inside the peak pass} -setup {
    set folder [synthetic [scratch]]
} -body {
    set inputs [sweep_inputs $bench]
    lset inputs 0 [expr {-5e-6 * (1.0 - 0.5e-6)}]
    lset inputs end [expr {5e-6 * (1.0 - 0.5e-6)}]
    write_sweep $folder $inputs
    passes $folder
} -cleanup {
    file delete -force $folder
} -result $passed

test thd-3.7 {a low end 2e-6 inside the peak fails} -setup {
    set folder [synthetic [scratch]]
} -body {
    write_sweep $folder [lreplace [sweep_inputs $bench] 0 0 [expr {-5e-6 * (1.0 - 2e-6)}]]
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {thd: the DC sweep runs from -4.99999e-06 to 5e-06 A, not from -peak to +peak 5e-06 A}}

test thd-3.8 {a high end 2e-6 past the peak fails} -setup {
    set folder [synthetic [scratch]]
} -body {
    write_sweep $folder [lreplace [sweep_inputs $bench] end end [expr {5e-6 * (1.0 + 2e-6)}]]
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {thd: the DC sweep runs from -5e-06 to 5.00001e-06 A, not from -peak to +peak 5e-06 A}}

test thd-3.9 {a sweep point 0.9e-3 of a step off passes} -setup {
    set folder [synthetic [scratch]]
} -body {
    set inputs [sweep_inputs $bench]
    lset inputs 40 [expr {[lindex $inputs 40] + 0.9e-3 * 1e-7}]
    write_sweep $folder $inputs
    passes $folder
} -cleanup {
    file delete -force $folder
} -result $passed

test thd-3.10 {a sweep point 1.1e-3 of a step off fails} -setup {
    set folder [synthetic [scratch]]
} -body {
    set inputs [sweep_inputs $bench]
    lset inputs 40 [expr {[lindex $inputs 40] + 1.1e-3 * 1e-7}]
    write_sweep $folder $inputs
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {thd: uneven step of 1.0011e-07 A before row 40 of the DC sweep, 1e-07 A expected}}

# Missing, empty and garbled files: non-zero exit, one line, no figure
foreach {number name} {1 thd_setup.txt 2 thd_tran.dat 3 thd_dc.dat} {
    test thd-4.$number "no $name fails" -setup {
        set folder [synthetic [scratch]]
    } -body {
        file delete [file join $folder $name]
        post $folder
    } -cleanup {
        file delete -force $folder
    } -result [list 1 "thd: no file FOLDER/$name"]

    test thd-4.[expr {$number + 3}] "an empty $name fails" -setup {
        set folder [synthetic [scratch]]
    } -body {
        write_file [file join $folder $name] "\n"
        post $folder
    } -cleanup {
        file delete -force $folder
    } -result [list 1 "thd: FOLDER/$name is empty"]
}

# FOLDER's NAME with line NUMBER replaced by TEXT
proc garble {folder name number text} {
    set path [file join $folder $name]
    set lines [split [read_file $path] \n]
    write_file $path [join [lreplace $lines $number-1 $number-1 $text] \n]
}

set garbled {
    thd_tran.dat 7 { 4.04687500e-06  1.2e-0x5 }
        {thd: line 7 of FOLDER/thd_tran.dat is not two numbers: '4.04687500e-06  1.2e-0x5'}
    thd_tran.dat 8 { 4.05468750e-06  nan }
        {thd: line 8 of FOLDER/thd_tran.dat is not two numbers: '4.05468750e-06  nan'}
    thd_tran.dat 9 { 4.06250000e-06  1e-6  2e-6 }
        {thd: line 9 of FOLDER/thd_tran.dat is not two numbers: '4.06250000e-06  1e-6  2e-6'}
    thd_dc.dat 10 {-4.1e-06}
        {thd: line 10 of FOLDER/thd_dc.dat is not two numbers: '-4.1e-06'}
    thd_dc.dat 11 {-4.0e-06 inf}
        {thd: line 11 of FOLDER/thd_dc.dat is not two numbers: '-4.0e-06 inf'}
    thd_setup.txt 1 {}
        {thd: no frequency in FOLDER/thd_setup.txt}
    thd_setup.txt 1 {frequency}
        {thd: line 1 of FOLDER/thd_setup.txt is not a key and a value: 'frequency'}
    thd_setup.txt 1 {frequency 1E+06 Hz}
        {thd: line 1 of FOLDER/thd_setup.txt is not a key and a value: 'frequency 1E+06 Hz'}
    thd_setup.txt 1 {frequency 1E+O6}
        {thd: frequency is not a positive number in FOLDER/thd_setup.txt: '1E+O6'}
    thd_setup.txt 1 {frequency 0}
        {thd: frequency is not a positive number in FOLDER/thd_setup.txt: '0'}
    thd_setup.txt 1 {frequency -1E+06}
        {thd: frequency is not a positive number in FOLDER/thd_setup.txt: '-1E+06'}
    thd_setup.txt 1 {peak 5E-06}
        {thd: peak given twice in FOLDER/thd_setup.txt}
    thd_setup.txt 1 {cycles 2}
        {thd: unknown key 'cycles' in FOLDER/thd_setup.txt}
}
set number 7
foreach {name line text message} $garbled {
    test thd-4.$number "$name with line $line '[string trim $text]' fails" -setup {
        set folder [synthetic [scratch]]
    } -body {
        garble $folder $name $line $text
        post $folder
    } -cleanup {
        file delete -force $folder
    } -result [list 1 $message]
    incr number
}

test thd-4.20 {a block with no output at the fundamental fails} -setup {
    set folder [scratch]
} -body {
    post [synthetic $folder {} flat]
} -cleanup {
    file delete -force $folder
} -result {1 {thd: no fundamental in the samples}}

cleanupTests
