#!/usr/bin/env tclsh
# Input-referred noise at 1 MHz and its flicker share, from the noise
# spectrum that noise.sp writes as an ASCII raw file

namespace eval noise {
    variable frequency 1e6
    variable frequency_tolerance 1e-6   ;# relative

    # The deck's reference source iin runs from iinn to iinp, so it drives
    # iinp - iinn by twice its own current
    variable referral 2.0

    # The flicker terms may exceed the total only by rounding
    variable sum_tolerance 1e-6         ;# relative, on the powers
}

# Variable names and one dict of name to value per point
source [file join [file dirname [file normalize [info script]]] post.tcl]

proc noise::read_raw {path} {
    set lines [split [post::read_text noise $path] \n]

    # Header
    set header {}
    set index 0
    foreach line $lines {
        incr index
        if {[regexp {^([^:]+):\s*(.*)$} $line -> key value]} {
            dict set header $key [string trim $value]
            if {$key eq "Variables"} {
                break
            }
        }
    }
    foreach key {Flags {No. Variables} {No. Points} Variables} {
        if {![dict exists $header $key]} {
            error "noise: no '$key:' line in $path"
        }
    }
    if {[dict get $header Flags] ne "real"} {
        error "noise: $path holds [dict get $header Flags] data, not real"
    }
    set count [dict get $header {No. Variables}]
    set points [dict get $header {No. Points}]
    if {![string is digit -strict $count] || ![string is digit -strict $points] || $count < 1 || $points < 1} {
        error "noise: $path gives $count variables and $points points"
    }

    # Variables
    set names {}
    foreach line [lrange $lines $index [expr {$index + $count - 1}]] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2 || [lindex $words 0] ne [llength $names]} {
            error "noise: variable [llength $names] of $path is listed as '[string trim $line]'"
        }
        lappend names [lindex $words 1]
    }
    if {[string trim [lindex $lines $index+$count]] ne "Values:"} {
        error "noise: no 'Values:' line after the $count variables of $path"
    }

    # Values, each point led by its index
    set words [regexp -all -inline {\S+} [join [lrange $lines [expr {$index + $count + 1}] end] \n]]
    set expected [expr {$points * ($count + 1)}]
    if {[llength $words] != $expected} {
        error "noise: $path holds [llength $words] words of values, $expected expected for $points points of $count variables"
    }
    set rows {}
    for {set point 0} {$point < $points} {incr point} {
        set first [expr {$point * ($count + 1)}]
        if {[lindex $words $first] ne $point} {
            error "noise: point $point of $path is numbered '[lindex $words $first]'"
        }
        set row {}
        foreach name $names word [lrange $words $first+1 [expr {$first + $count}]] {
            if {![post::number $word]} {
                error "noise: $name at point $point of $path is not a number: '$word'"
            }
            dict set row $name [expr {double($word)}]
        }
        lappend rows $row
    }
    list $names $rows
}

# The point at FREQUENCY
proc noise::spot {rows path} {
    variable frequency
    variable frequency_tolerance
    foreach row $rows {
        if {![dict exists $row frequency]} {
            error "noise: no frequency in $path"
        }
        if {abs([dict get $row frequency] / $frequency - 1.0) <= $frequency_tolerance} {
            return $row
        }
    }
    error "noise: no point at [format %.6g $frequency] Hz in $path"
}

# Figures of one point: the input noise referred to iinp - iinn, its white
# part, the flicker share of the power and the gain to the output
proc noise::figures {names row path} {
    variable referral
    variable sum_tolerance
    foreach name {inoise_spectrum onoise_spectrum} {
        if {![dict exists $row $name]} {
            error "noise: no $name in $path"
        }
        if {[dict get $row $name] <= 0.0} {
            error "noise: $name is [dict get $row $name] at [format %.6g [dict get $row frequency]] Hz"
        }
    }
    set input [dict get $row inoise_spectrum]
    set output [dict get $row onoise_spectrum]

    # Flicker terms of every device
    set terms [lsearch -all -inline -regexp $names {[._]1overf$}]
    if {![llength $terms]} {
        error "noise: no flicker terms in $path, so .noise ran without its points per summary"
    }
    set flicker 0.0
    foreach name $terms {
        set flicker [expr {$flicker + [dict get $row $name] ** 2}]
    }
    set share [expr {$flicker / $output ** 2}]
    if {$share > 1.0 + $sum_tolerance} {
        error "noise: the flicker terms add up to [format %.6g [expr {100.0 * $share}]] % of the output noise"
    }
    set share [expr {min($share, 1.0)}]

    set noise [expr {$referral * $input}]
    dict create in $noise white [expr {$noise * sqrt(1.0 - $share)}] \
        flicker_pct [expr {100.0 * $share}] gain [expr {$output / $noise}]
}

proc noise::main {argv} {
    set folder [post::folder noise $argv]

    set path [file join $folder noise.raw]
    lassign [read_raw $path] names rows
    set figures [figures $names [spot $rows $path] $path]

    puts "in_pa = [format %.6g [expr {[dict get $figures in] * 1e12}]]"
    puts "in_white_pa = [format %.6g [expr {[dict get $figures white] * 1e12}]]"
    puts "flicker_pct = [format %.6g [dict get $figures flicker_pct]]"
    puts "gain_1m = [format %.6g [dict get $figures gain]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::run noise noise::main $argv
}
