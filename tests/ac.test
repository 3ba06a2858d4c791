# The AC post script: phase lag, bandwidth and peaking of known responses,
# and the sweeps that it refuses
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here helpers.tcl]

set post [file join $root benches ac.tcl]
set pi [expr {acos(-1.0)}]

# Frequencies from LOW in steps of 1/PER decade up to HIGH
proc grid {low high per} {
    set frequencies {}
    for {set k 0} {1} {incr k} {
        set frequency [expr {$low * 10.0 ** (double($k) / $per)}]
        if {$frequency > $high * (1.0 + 1e-9)} {
            break
        }
        lappend frequencies $frequency
    }
    return $frequencies
}

# Responses as {real imaginary}
proc single_pole {frequency {gain 2.1} {pole 40e6}} {
    set x [expr {$frequency / $pole}]
    set denominator [expr {1.0 + $x * $x}]
    list [expr {$gain / $denominator}] [expr {-$gain * $x / $denominator}]
}

proc second_order {frequency {gain 2.1} {natural 50e6} {quality 2.0}} {
    set x [expr {$frequency / $natural}]
    set re [expr {1.0 - $x * $x}]
    set im [expr {$x / $quality}]
    set denominator [expr {$re * $re + $im * $im}]
    list [expr {$gain * $re / $denominator}] [expr {-$gain * $im / $denominator}]
}

# Three equal poles at 5 MHz, past 180 degrees of lag at 12 MHz
proc three_poles {frequency} {
    lassign [single_pole $frequency 1.0 5e6] re im
    set cube_re [expr {$re ** 3 - 3.0 * $re * $im ** 2}]
    set cube_im [expr {3.0 * $re ** 2 * $im - $im ** 3}]
    list [expr {2.1 * $cube_re}] [expr {2.1 * $cube_im}]
}

proc inverted {frequency} {
    lmap part [single_pole $frequency] {expr {-$part}}
}

proc flat {frequency} {
    list 2.1 0.0
}

# Rows as wrdata writes them
proc write_rows {folder rows} {
    set lines {}
    foreach row $rows {
        lappend lines [format " %.10e  %.10e  %.10e " {*}$row]
    }
    write_file [file join $folder ac.dat] [join $lines \n]\n
}

proc rows {frequencies response} {
    lmap frequency $frequencies {list $frequency {*}[$response $frequency]}
}

# A whole run of RESPONSE in FOLDER, 1 kHz to 1 GHz at 100 points a decade
proc synthetic {folder {response single_pole} {frequencies {}}} {
    if {![llength $frequencies]} {
        set frequencies [grid 1e3 1e9 100]
    }
    write_rows $folder [rows $frequencies $response]
    return $folder
}

# ROWS with the gain of row INDEX scaled by FACTOR and turned by DEGREES
proc bent {rows index factor {degrees 0.0}} {
    set turn [expr {$degrees * $::pi / 180.0}]
    lassign [lindex $rows $index] frequency re im
    lset rows $index [list $frequency \
        [expr {$factor * ($re * cos($turn) - $im * sin($turn))}] \
        [expr {$factor * ($re * sin($turn) + $im * cos($turn))}]]
    return $rows
}

# ROWS with the gain of every row from FIRST on turned by DEGREES
proc turned {rows first degrees} {
    for {set index $first} {$index < [llength $rows]} {incr index} {
        set rows [bent $rows $index 1.0 $degrees]
    }
    return $rows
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

proc figures {folder} {
    lassign [post $folder] code output
    if {$code != 0} {
        error "the post script failed: $output"
    }
    printed $output
}

proc within {expected measured tolerance} {
    expr {abs($measured - $expected) <= $tolerance}
}

set names {phase_lag_deg bandwidth_mhz peaking_db gain_lf}
set passed [list 0 $names]

# Known responses
test ac-1.1 {a single pole at 40 MHz lags atan(12/40) at 12 MHz and has its -3 dB point there} -setup {
    set folder [scratch]
} -body {
    set values [figures [synthetic $folder]]
    list [within [expr {atan(12.0 / 40.0) * 180.0 / $pi}] [dict get $values phase_lag_deg] 0.005] \
        [within 40.0 [dict get $values bandwidth_mhz] 0.02] [dict get $values peaking_db] \
        [within 2.1 [dict get $values gain_lf] 1e-6]
} -cleanup {
    file delete -force $folder
} -result {1 1 0 1}

test ac-1.2 {20 points a decade still give the single pole within 0.05 degrees} -setup {
    set folder [scratch]
} -body {
    set values [figures [synthetic $folder single_pole [grid 1e3 1e9 20]]]
    list [within [expr {atan(12.0 / 40.0) * 180.0 / $pi}] [dict get $values phase_lag_deg] 0.05] \
        [within 40.0 [dict get $values bandwidth_mhz] 0.2]
} -cleanup {
    file delete -force $folder
} -result {1 1}

# Q = 2 peaks by Q / sqrt(1 - 1 / 4Q^2) and falls to half power at
# f0 sqrt(1 - 1 / 2Q^2 + sqrt((1 - 1 / 2Q^2)^2 + 1))
test ac-1.3 {a second-order response with Q = 2 shows its peaking, bandwidth and phase} -setup {
    set folder [scratch]
} -body {
    set values [figures [synthetic $folder second_order]]
    set quality 2.0
    set peaking [expr {20.0 * log10($quality / sqrt(1.0 - 1.0 / (4.0 * $quality ** 2)))}]
    set b [expr {1.0 - 1.0 / (2.0 * $quality ** 2)}]
    set band [expr {50.0 * sqrt($b + sqrt($b * $b + 1.0))}]
    set x [expr {12.0 / 50.0}]
    set lag [expr {atan2($x / $quality, 1.0 - $x * $x) * 180.0 / $pi}]
    list [within $peaking [dict get $values peaking_db] 0.01] [within $band [dict get $values bandwidth_mhz] 0.05] \
        [within $lag [dict get $values phase_lag_deg] 0.005]
} -cleanup {
    file delete -force $folder
} -result {1 1 1}

test ac-1.4 {an inverted gain lags the same, its phase unwrapped across 180 degrees} -setup {
    set folder [scratch]
} -body {
    set values [figures [synthetic $folder inverted]]
    list [within [expr {atan(12.0 / 40.0) * 180.0 / $pi}] [dict get $values phase_lag_deg] 0.005] \
        [within 2.1 [dict get $values gain_lf] 1e-6]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test ac-1.5 {three poles at 5 MHz lag past 180 degrees at 12 MHz} -setup {
    set folder [scratch]
} -body {
    set values [figures [synthetic $folder three_poles]]
    set band [expr {5.0 * sqrt(2.0 ** (1.0 / 3.0) - 1.0)}]
    list [within [expr {3.0 * atan(12.0 / 5.0) * 180.0 / $pi}] [dict get $values phase_lag_deg] 0.05] \
        [within $band [dict get $values bandwidth_mhz] 0.005]
} -cleanup {
    file delete -force $folder
} -result {1 1}

test ac-1.6 {SIGNOFF_DIR stands in for the folder} -setup {
    set folder [synthetic [scratch]]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    lassign [execute tclsh $post 2>@1] code output
    list $code [dict keys [printed $output]]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    file delete -force $folder
} -result $passed

test ac-1.7 {no folder and no SIGNOFF_DIR fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    execute tclsh $post 2>@1
} -cleanup {
    array set ::env $saved
} -result {1 {ac: give the run folder, or set SIGNOFF_DIR}}

# Peaking and bandwidth pick the greatest gain and the first fall
test ac-2.1 {of two bumps the larger is the peaking, in either order} -setup {
    set folder [scratch]
    set rows [rows [grid 1e3 1e9 100] single_pole]
} -body {
    set found {}
    foreach {first second} {1.06 1.03 1.03 1.06} {
        write_rows $folder [bent [bent $rows 100 $first] 150 $second]
        lappend found [format %.4f [dict get [figures $folder] peaking_db]]
    }
    set found
} -cleanup {
    file delete -force $folder
} -result [lrepeat 2 [format %.4f [expr {20.0 * log10(1.06)}]]]

test ac-2.2 {a bump of 0.0011 dB is peaking} -setup {
    set folder [scratch]
} -body {
    write_rows $folder [bent [rows [grid 1e3 1e9 100] single_pole] 50 [expr {10.0 ** (0.0011 / 20.0)}]]
    format %.4f [dict get [figures $folder] peaking_db]
} -cleanup {
    file delete -force $folder
} -result 0.0011

test ac-2.3 {a bump of 0.0009 dB reads 0} -setup {
    set folder [scratch]
} -body {
    write_rows $folder [bent [rows [grid 1e3 1e9 100] single_pole] 50 [expr {10.0 ** (0.0009 / 20.0)}]]
    dict get [figures $folder] peaking_db
} -cleanup {
    file delete -force $folder
} -result 0

test ac-2.4 {a dip past half power below the pole sets the bandwidth} -setup {
    set folder [scratch]
    set rows [rows [grid 1e3 1e9 100] single_pole]
} -body {
    write_rows $folder [bent $rows 300 0.5]
    set band [expr {[dict get [figures $folder] bandwidth_mhz] * 1e6}]
    expr {$band > [lindex $rows 299 0] && $band < [lindex $rows 300 0]}
} -cleanup {
    file delete -force $folder
} -result 1

# Grid limits
test ac-3.1 {a sweep from 1 kHz passes} -setup {
    set folder [scratch]
} -body {
    passes [synthetic $folder single_pole [grid 1e3 1e9 100]]
} -cleanup {
    file delete -force $folder
} -result $passed

test ac-3.2 {a sweep from 1.001 kHz fails} -setup {
    set folder [scratch]
} -body {
    post [synthetic $folder single_pole [grid 1001 1e9 100]]
} -cleanup {
    file delete -force $folder
} -result {1 {ac: the sweep starts at 1001 Hz, not above 0 and at most 1000 Hz}}

test ac-3.3 {19 points a decade fail} -setup {
    set folder [scratch]
} -body {
    post [synthetic $folder single_pole [grid 1e3 1e9 19]]
} -cleanup {
    file delete -force $folder
} -result {1 {ac: a step of 0.05263 decades before row 1 of the sweep, at most 0.05 allowed}}

test ac-3.4 {a sweep that ends at 12 MHz passes} -setup {
    set folder [scratch]
    set frequencies [linsert [grid 1e3 1.2e7 100] end 12e6]
} -body {
    write_rows $folder [rows $frequencies three_poles]
    passes $folder
} -cleanup {
    file delete -force $folder
} -result $passed

test ac-3.5 {a sweep that ends below 12 MHz fails} -setup {
    set folder [scratch]
} -body {
    write_rows $folder [rows [grid 1e3 1.19e7 100] three_poles]
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {ac: the sweep ends at 1.1749e+07 Hz, below 1.2e+07 Hz}}

test ac-3.6 {a sweep that ends above half power fails} -setup {
    set folder [scratch]
} -body {
    post [synthetic $folder single_pole [grid 1e3 3e7 100]]
} -cleanup {
    file delete -force $folder
} -result {1 {ac: the gain stays above half power up to 2.95121e+07 Hz}}

test ac-3.7 {a phase step of 89 degrees passes} -setup {
    set folder [scratch]
    set rows [rows [grid 1e3 1e9 100] single_pole]
} -body {
    write_rows $folder [turned $rows 100 -89]
    passes $folder
} -cleanup {
    file delete -force $folder
} -result $passed

test ac-3.8 {a phase step of 91 degrees fails} -setup {
    set folder [scratch]
    set rows [rows [grid 1e3 1e9 100] single_pole]
} -body {
    write_rows $folder [turned $rows 100 -91]
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {ac: the phase moves by 91 degrees before row 100 of the sweep, at most 90.0 allowed}}

test ac-3.9 {a repeated frequency fails} -setup {
    set folder [scratch]
    set rows [rows [grid 1e3 1e9 100] single_pole]
} -body {
    write_rows $folder [linsert $rows 10 [lindex $rows 9]]
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {ac: the frequency does not rise before row 10 of the sweep: 1230.27 Hz, then 1230.27 Hz}}

test ac-3.10 {a point with no gain fails} -setup {
    set folder [scratch]
    set rows [rows [grid 1e3 1e9 100] single_pole]
} -body {
    write_rows $folder [bent $rows 10 0.0]
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {ac: no gain at 1258.93 Hz}}

test ac-3.11 {a single point fails} -setup {
    set folder [scratch]
} -body {
    post [synthetic $folder single_pole {1e3}]
} -cleanup {
    file delete -force $folder
} -result {1 {ac: 1 point in the sweep, at least 2 needed}}

# Missing, empty and garbled files: non-zero exit, one line, no figure
test ac-4.1 {no ac.dat fails} -setup {
    set folder [scratch]
} -body {
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {ac: no file FOLDER/ac.dat}}

test ac-4.2 {an empty ac.dat fails} -setup {
    set folder [scratch]
} -body {
    write_file [file join $folder ac.dat] "\n"
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {ac: FOLDER/ac.dat is empty}}

# FOLDER's ac.dat with line NUMBER replaced by TEXT
proc garble {folder number text} {
    set path [file join $folder ac.dat]
    set lines [split [read_file $path] \n]
    write_file $path [join [lreplace $lines $number-1 $number-1 $text] \n]
}

set garbled {
    7 { 1.0e+03  2.1e+00 }
    8 { 1.0e+03  2.1e+00  -1.0e-0x5 }
    9 { 1.0e+03  nan  0.0 }
    10 { 1.0e+03  2.1  -inf }
    11 { 1.0e+03  2.1  0.0  0.0 }
    12 { 1.0e+03,  2.1,  0.0 }
}
set number 3
foreach {line text} $garbled {
    test ac-4.$number "ac.dat with line $line '[string trim $text]' fails" -setup {
        set folder [synthetic [scratch]]
    } -body {
        garble $folder $line $text
        post $folder
    } -cleanup {
        file delete -force $folder
    } -result [list 1 "ac: line $line of FOLDER/ac.dat is not a frequency and a complex gain: '[string trim $text]'"]
    incr number
}

cleanupTests
