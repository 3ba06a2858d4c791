# The noise post script: a known spectrum referred to the differential
# input, its flicker share, and the raw files that it refuses
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here helpers.tcl]

set post [file join $root benches noise.tcl]

# Output densities at 1 MHz in A/rtHz (1 V per A), flicker falling as 1/f in
# power: a transistor and a resistor, as ngspice names their terms
set device onoise.m.xdut.xm23p.xma.msky130_fd_pr__nfet_01v8
set resistor onoise_r.xdut.xrin.xra0.rbody
set terms [dict create thermal_m 6e-12 flicker_m 4e-12 thermal_r 5e-12 flicker_r 1e-12]
set gain 2.1

set names [list frequency inoise_spectrum $device $device.1overf $device.id \
    $resistor ${resistor}_1overf ${resistor}_thermal onoise_spectrum]

# One point of the spectrum as a dict of every name
proc spectrum {frequency {terms {}}} {
    set terms [dict merge $::terms $terms]
    set scale [expr {sqrt(1e6 / $frequency)}]
    dict with terms {
        set flicker_m [expr {$flicker_m * $scale}]
        set flicker_r [expr {$flicker_r * $scale}]
        set device [expr {hypot($thermal_m, $flicker_m)}]
        set resistor [expr {hypot($thermal_r, $flicker_r)}]
    }
    set output [expr {hypot($device, $resistor)}]
    dict create frequency $frequency inoise_spectrum [expr {$output / (2.0 * $::gain)}] \
        $::device $device $::device.1overf $flicker_m $::device.id $thermal_m \
        $::resistor $resistor ${::resistor}_1overf $flicker_r ${::resistor}_thermal $thermal_r \
        onoise_spectrum $output
}

# 100 kHz to 10 MHz at 10 points a decade, as the deck runs it
proc frequencies {{first 1e5}} {
    set result {}
    for {set k 0} {$k <= 20} {incr k} {
        lappend result [expr {$first * 10.0 ** ($k / 10.0)}]
    }
    return $result
}

proc spectra {{first 1e5} {terms {}}} {
    lmap frequency [frequencies $first] {spectrum $frequency $terms}
}

# ASCII raw file as ngspice's write leaves it
proc write_raw {folder rows {names {}} {flags real}} {
    if {![llength $names]} {
        set names $::names
    }
    set lines [list "Title: * synthetic" "Date: Wed Dec 23 00:41:09  2026" \
        "Command: ngspice-45" "Plotname: Noise Spectral Density Curves" "Flags: $flags" \
        "No. Variables: [llength $names]" "No. Points: [llength $rows]" "Variables:"]
    set index 0
    foreach name $names {
        lappend lines "\t$index\t$name\t[expr {$name eq "frequency" ? "frequency grid=3" : "voltage-density"}]"
        incr index
    }
    lappend lines "Values:"
    set point 0
    foreach row $rows {
        set first 1
        foreach name $names {
            set value [dict get $row $name]
            # nan and other words go in as given
            if {[regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $value]} {
                set value [format %.15e $value]
            }
            if {$first} {
                lappend lines " $point\t$value"
                set first 0
            } else {
                lappend lines "\t$value"
            }
        }
        incr point
    }
    write_file [file join $folder noise.raw] [join $lines \n]\n\n
    return $folder
}

proc synthetic {folder {first 1e5} {terms {}}} {
    write_raw $folder [spectra $first $terms]
}

# ROWS with NAME set to VALUE at the point of INDEX
proc changed {rows index name value} {
    set row [lindex $rows $index]
    dict set row $name $value
    lset rows $index $row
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

proc figures {folder} {
    lassign [post $folder] code output
    if {$code != 0} {
        error "the post script failed: $output"
    }
    printed $output
}

proc passes {folder} {
    lassign [post $folder] code output
    if {$code != 0} {
        return [list $code $output]
    }
    list $code [dict keys [printed $output]]
}

proc close_to {expected measured {tolerance 1e-5}} {
    expr {abs($measured - $expected) <= $tolerance * abs($expected)}
}

set passed {0 {in_pa in_white_pa flicker_pct gain_1m}}

# At 1 MHz the powers are 36, 16, 25 and 1 (pA/rtHz)^2 at the output, so 17
# of 78 parts are flicker, and the output over the gain of 2.1 is the noise
# at iinp - iinn
test noise-1.1 {a known spectrum gives its input noise, white part, flicker share and gain} -setup {
    set folder [synthetic [scratch]]
} -body {
    set values [figures $folder]
    list [close_to [expr {sqrt(78.0) / 2.1}] [dict get $values in_pa]] \
        [close_to [expr {sqrt(61.0) / 2.1}] [dict get $values in_white_pa]] \
        [close_to [expr {100.0 * 17.0 / 78.0}] [dict get $values flicker_pct]] \
        [close_to 2.1 [dict get $values gain_1m]]
} -cleanup {
    file delete -force $folder
} -result {1 1 1 1}

test noise-1.2 {in_pa is twice the noise that ngspice refers to iin} -setup {
    set folder [scratch]
    set rows [spectra]
} -body {
    write_raw $folder [changed $rows 10 inoise_spectrum 2.5e-12]
    set values [figures $folder]
    list [dict get $values in_pa] [close_to [expr {sqrt(78.0) / 5.0}] [dict get $values gain_1m]]
} -cleanup {
    file delete -force $folder
} -result {5 1}

test noise-1.3 {no flicker gives a share of 0 and the white part equal to the whole} -setup {
    set folder [synthetic [scratch] 1e5 {flicker_m 0.0 flicker_r 0.0}]
} -body {
    set values [figures $folder]
    list [dict get $values flicker_pct] [expr {[dict get $values in_white_pa] == [dict get $values in_pa]}]
} -cleanup {
    file delete -force $folder
} -result {0 1}

test noise-1.4 {SIGNOFF_DIR stands in for the folder} -setup {
    set folder [synthetic [scratch]]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    lassign [execute tclsh $post 2>@1] code output
    list $code [dict keys [printed $output]]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    file delete -force $folder
} -result $passed

test noise-1.5 {no folder and no SIGNOFF_DIR fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    execute tclsh $post 2>@1
} -cleanup {
    array set ::env $saved
} -result {1 {noise: give the run folder, or set SIGNOFF_DIR}}

# Limits
test noise-2.1 {a point 0.5e-6 off 1 MHz passes} -setup {
    set folder [synthetic [scratch] 1.0000005e5]
} -body {
    passes $folder
} -cleanup {
    file delete -force $folder
} -result $passed

test noise-2.2 {a point 2e-6 off 1 MHz fails} -setup {
    set folder [synthetic [scratch] 1.000002e5]
} -body {
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {noise: no point at 1e+06 Hz in FOLDER/noise.raw}}

test noise-2.3 {flicker terms that make up the whole output pass} -setup {
    set folder [synthetic [scratch] 1e5 {thermal_m 0.0 thermal_r 0.0}]
} -body {
    set values [figures $folder]
    list [dict get $values flicker_pct] [dict get $values in_white_pa]
} -cleanup {
    file delete -force $folder
} -result {100 0}

test noise-2.4 {flicker terms 1e-5 above the output fail} -setup {
    set folder [scratch]
    set rows [spectra]
} -body {
    write_raw $folder [changed $rows 10 onoise_spectrum [expr {sqrt(17.0) * 1e-12 / sqrt(1.00001)}]]
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {noise: the flicker terms add up to 100.001 % of the output noise}}

# Zero and nan readings
foreach {number name value message} {
    1 inoise_spectrum 0.0 {noise: inoise_spectrum is 0.0 at 1e+06 Hz}
    2 onoise_spectrum 0.0 {noise: onoise_spectrum is 0.0 at 1e+06 Hz}
    3 inoise_spectrum -1e-12 {noise: inoise_spectrum is -1e-12 at 1e+06 Hz}
    4 inoise_spectrum nan {noise: inoise_spectrum at point 10 of FOLDER/noise.raw is not a number: 'nan'}
    5 onoise_spectrum -nan {noise: onoise_spectrum at point 10 of FOLDER/noise.raw is not a number: '-nan'}
    6 onoise.m.xdut.xm23p.xma.msky130_fd_pr__nfet_01v8.id nan
        {noise: onoise.m.xdut.xm23p.xma.msky130_fd_pr__nfet_01v8.id at point 10 of FOLDER/noise.raw is not a number: 'nan'}
} {
    test noise-3.$number "$name of $value at 1 MHz fails" -setup {
        set folder [scratch]
    } -body {
        write_raw $folder [changed [spectra] 10 $name $value]
        post $folder
    } -cleanup {
        file delete -force $folder
    } -result [list 1 $message]
}

test noise-3.7 {a nan away from 1 MHz fails too} -setup {
    set folder [scratch]
} -body {
    write_raw $folder [changed [spectra] 3 inoise_spectrum nan]
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {noise: inoise_spectrum at point 3 of FOLDER/noise.raw is not a number: 'nan'}}

test noise-3.8 {a run without the device terms fails} -setup {
    set folder [scratch]
} -body {
    write_raw $folder [spectra] {frequency inoise_spectrum onoise_spectrum}
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {noise: no flicker terms in FOLDER/noise.raw, so .noise ran without its points per summary}}

# Missing, empty and garbled files: non-zero exit, one line, no figure
test noise-4.1 {no noise.raw fails} -setup {
    set folder [scratch]
} -body {
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {noise: no file FOLDER/noise.raw}}

test noise-4.2 {an empty noise.raw fails} -setup {
    set folder [scratch]
} -body {
    write_file [file join $folder noise.raw] "\n"
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {noise: FOLDER/noise.raw is empty}}

test noise-4.3 {complex data fails} -setup {
    set folder [scratch]
} -body {
    write_raw $folder [spectra] {} complex
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {noise: FOLDER/noise.raw holds complex data, not real}}

test noise-4.4 {a run without inoise_spectrum fails} -setup {
    set folder [scratch]
} -body {
    write_raw $folder [spectra] [lsearch -all -inline -not -exact $names inoise_spectrum]
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {noise: no inoise_spectrum in FOLDER/noise.raw}}

test noise-4.5 {a run without frequency fails} -setup {
    set folder [scratch]
} -body {
    write_raw $folder [spectra] [lrange $names 1 end]
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {noise: no frequency in FOLDER/noise.raw}}

# FOLDER's noise.raw with the line that reads OLD replaced by NEW
proc garble {folder old new} {
    set path [file join $folder noise.raw]
    set lines [split [read_file $path] \n]
    set index [lsearch -exact $lines $old]
    if {$index < 0} {
        error "no line '$old' in $path"
    }
    write_file $path [join [lreplace $lines $index $index {*}$new] \n]
}

set garbled {
    {Flags: real} {}
        {noise: no 'Flags:' line in FOLDER/noise.raw}
    {Values:} {}
        {noise: no 'Values:' line after the 9 variables of FOLDER/noise.raw}
    {No. Points: 21} {{No. Points: 22}}
        {noise: FOLDER/noise.raw holds 210 words of values, 220 expected for 22 points of 9 variables}
    {No. Variables: 9} {{No. Variables: nine}}
        {noise: FOLDER/noise.raw gives nine variables and 21 points}
    "\t1\tinoise_spectrum\tvoltage-density" {"\t2\tinoise_spectrum\tvoltage-density"}
        {noise: variable 1 of FOLDER/noise.raw is listed as '2	inoise_spectrum	voltage-density'}
    " 4\t2.511886431509580e+05" {" 5\t2.511886431509580e+05"}
        {noise: point 4 of FOLDER/noise.raw is numbered '5'}
    " 4\t2.511886431509580e+05" {" 4\t2.5118864315095x0e+05"}
        {noise: frequency at point 4 of FOLDER/noise.raw is not a number: '2.5118864315095x0e+05'}
}
set number 6
foreach {old new message} $garbled {
    test noise-4.$number "noise.raw with '[string trim $old]' changed fails" -setup {
        set folder [synthetic [scratch]]
    } -body {
        garble $folder $old $new
        post $folder
    } -cleanup {
        file delete -force $folder
    } -result [list 1 $message]
    incr number
}

test noise-4.13 {a short last point fails} -setup {
    set folder [synthetic [scratch]]
} -body {
    set path [file join $folder noise.raw]
    write_file $path [join [lrange [split [string trimright [read_file $path]] \n] 0 end-1] \n]\n
    post $folder
} -cleanup {
    file delete -force $folder
} -result {1 {noise: FOLDER/noise.raw holds 209 words of values, 210 expected for 21 points of 9 variables}}

cleanupTests
