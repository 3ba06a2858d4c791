#!/usr/bin/env tclsh
# Capacitance and wire resistance of each pair of matched nets, from a netlist
# extracted with wire resistance (parasitics = "rc")

namespace eval matched {
    variable pairs {iinp/iinn xp/xn vop/von sip/sin sop/son ncp/ncn pcp/pcn ioutp/ioutn}

    # Limits on the difference within a pair, whichever is larger
    variable cap_share 0.02     ;# of the pair's mean
    variable cap_floor 0.2      ;# fF
    variable res_share 0.02

    # The 0.2 ohm floor is ours and plays the part of the capacitance floor.
    # Without it a via's worth of difference would fail a pair of short nets.
    variable res_floor 0.2      ;# ohm

    variable scales {meg 1e6 t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
}

source [file join [file dirname [file normalize [info script]]] post.tcl]

# A SPICE value with an optional scale suffix, or "" when it is none
proc matched::value {word} {
    variable scales
    if {![regexp -nocase {^((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?$} $word -> number suffix]} {
        return ""
    }
    set scale [expr {$suffix eq "" ? 1.0 : [dict get $scales [string tolower $suffix]]}]
    if {[catch {expr {double($number) * $scale}} value] || $value >= 1e300} {
        return ""
    }
    return $value
}

# Statements of a SPICE file, each {line text}: comments dropped and
# continuation lines joined to the statement they continue
proc matched::statements {path} {
    if {[file exists $path] && ![file isfile $path]} {
        error "$path is not a file"
    }
    set statements {}
    set number 0
    foreach line [split [post::read_text matched_nets $path] \n] {
        incr number

        # Magic ends some capacitor lines with "$ **FLOATING"
        regsub {\s\$.*$} $line "" line
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "*"} {
            continue
        }

        if {[string index $text 0] eq "+"} {
            if {![llength $statements]} {
                error "line $number of $path continues no statement"
            }
            lset statements end 1 "[lindex $statements end 1] [string range $text 1 end]"
            continue
        }
        lappend statements [list $number $text]
    }
    return $statements
}

# Ports and statements of the block's subcircuit: the one named as the file,
# or else the only one in it
proc matched::block {path} {
    set current ""
    foreach statement [statements $path] {
        lassign $statement number text
        set words [regexp -all -inline {\S+} [string tolower $text]]
        switch -- [lindex $words 0] {
            .subckt {
                if {$current ne ""} {
                    error "line $number of $path opens a subcircuit inside $current"
                }
                set current [lindex $words 1]
                if {$current eq "" || [info exists ports($current)]} {
                    error "line $number of $path opens subcircuit '$current' a second time or with no name"
                }
                set ports($current) [lsearch -all -inline -not [lrange $words 2 end] *=*]
                set body($current) {}
            }
            .ends {
                if {$current eq ""} {
                    error "line $number of $path ends a subcircuit that was never opened"
                }
                set current ""
            }
            default {
                if {$current ne ""} {
                    lappend body($current) $statement
                }
            }
        }
    }
    if {$current ne ""} {
        error "$path has no .ends for subcircuit $current"
    }

    set name [string tolower [file rootname [file tail $path]]]
    if {![info exists ports($name)]} {
        set names [array names ports]
        switch -- [llength $names] {
            0 {error "$path holds no .subckt"}
            1 {set name [lindex $names 0]}
            default {error "$path holds [llength $names] subcircuits and none is named $name"}
        }
    }
    list $name $ports($name) $body($name)
}

# Elements of the block, each {letter name nodes value}, with no value for a
# device; any line we cannot read stops the report
proc matched::elements {path statements} {
    set elements {}
    foreach statement $statements {
        lassign $statement number text
        set words [regexp -all -inline {\S+} $text]
        set name [lindex $words 0]
        set letter [string tolower [string index $name 0]]
        switch -- $letter {
            c - r {
                if {[llength $words] != 4} {
                    error "line $number of $path is not a two-terminal element with a value: '$text'"
                }
                set value [value [lindex $words 3]]
                if {$value eq ""} {
                    set kind [expr {$letter eq "c" ? "capacitor" : "resistor"}]
                    error "$kind $name on line $number of $path has no value we can read: '[lindex $words 3]'"
                }
                lappend elements [list $letter $name [string tolower [lrange $words 1 2]] $value]
            }
            x - m - d - q - j {
                # Nodes come before the model, which is the last word that is not a parameter
                set model [lindex [lsearch -all -not $words *=*] end]
                if {$model < 2} {
                    error "line $number of $path is a device with no nodes or no model: '$text'"
                }
                lappend elements [list $letter $name [string tolower [lrange $words 1 $model-1]] {}]
            }
            default {
                error "line $number of $path is no element we can read: '$text'"
            }
        }
    }
    return $elements
}

# The net asked for that NODE is, or is a piece of (NET__...), or ""
proc matched::owner {node nets} {
    if {[dict exists $nets $node]} {
        return $node
    }
    set index [string first __ $node]
    if {$index > 0} {
        set net [string range $node 0 $index-1]
        if {[dict exists $nets $net]} {
            return $net
        }
    }
    return ""
}

# For every net asked for: found, capacitors, capacitance in fF and wire resistance in ohms
proc matched::figures {ports elements names} {
    set nets {}
    foreach net $names {
        dict set nets $net {found 0 capacitors 0 cap 0.0 res 0.0}
    }
    set owners {}
    foreach node $ports {
        set net [owner $node $nets]
        if {$net ne ""} {
            dict set nets $net found 1
        }
    }

    foreach element $elements {
        lassign $element letter name nodes value
        set owned {}
        foreach node $nodes {
            if {![dict exists $owners $node]} {
                dict set owners $node [owner $node $nets]
            }
            set net [dict get $owners $node]
            lappend owned $net
            if {$net ne ""} {
                dict set nets $net found 1
            }
        }
        lassign $owned first second

        switch -- $letter {
            c {
                # A capacitor between two pieces of one net does not load it
                if {$first eq $second} {
                    continue
                }
                foreach net [list $first $second] {
                    if {$net ne ""} {
                        dict with nets $net {
                            incr capacitors
                            set cap [expr {$cap + $value * 1e15}]
                        }
                    }
                }
            }
            r {
                # A resistor from one net to another is a device or a short, not wire
                # resistance of either net, so it is left out of both sums.
                if {$first eq $second && $first ne ""} {
                    dict with nets $first {
                        set res [expr {$res + $value}]
                    }
                }
            }
        }
    }
    return $nets
}

# "" when P and N are within SHARE of their mean or FLOOR, whichever is
# larger, or else why not
proc matched::compare {what unit p n share floor} {
    set difference [expr {abs($p - $n)}]
    set limit [expr {max($share * ($p + $n) / 2.0, $floor)}]
    if {$difference <= $limit} {
        return ""
    }
    format "%s %.3f and %.3f %s differ by %.3f %s, more than the limit of %.3f %s" \
        $what $p $n $unit $difference $unit $limit $unit
}

proc matched::mismatch {p n} {
    if {$p + $n == 0.0} {
        return 0.0
    }
    expr {100.0 * ($p - $n) / (($p + $n) / 2.0)}
}

proc matched::main {argv} {
    variable pairs
    variable cap_share
    variable cap_floor
    variable res_share
    variable res_floor

    if {[llength $argv] < 1 || [llength $argv] > 2} {
        error "give the netlist and, if not the block's, the pairs as one argument (p/n p/n ...)"
    }
    lassign $argv path
    if {[llength $argv] == 2} {
        set pairs [regexp -all -inline {\S+} [lindex $argv 1]]
    }
    if {![llength $pairs]} {
        error "no pairs of nets to compare"
    }
    set names {}
    foreach pair $pairs {
        set nets [split [string tolower $pair] /]
        if {[llength $nets] != 2 || "" in $nets || [lindex $nets 0] eq [lindex $nets 1]} {
            error "'$pair' is not a pair of two nets written p/n"
        }
        lappend names {*}$nets
    }

    # Netlist
    lassign [block $path] circuit ports statements
    set elements [elements $path $statements]
    if {![llength [lsearch -all -index 0 $elements r]]} {
        error "subcircuit $circuit of $path holds no resistor, so it was not extracted with wire resistance"
    }
    set nets [figures $ports $elements [lsort -unique $names]]

    # Report
    puts "matched nets of subcircuit $circuit in $path"
    puts [format "mismatch is (p - n) over the mean of p and n, with limits of %g %% or %g fF and %g %% or %g ohm, whichever is larger" \
        [expr {100 * $cap_share}] $cap_floor [expr {100 * $res_share}] $res_floor]
    puts [format "%-16s %12s %12s %9s %14s %14s %9s" pair cap_p_fF cap_n_fF cap_pct res_p_ohm res_n_ohm res_pct]
    set failed 0
    foreach pair $pairs {
        lassign [split [string tolower $pair] /] p n

        set reasons {}
        foreach net [list $p $n] {
            if {![dict get $nets $net found]} {
                lappend reasons "no net $net in subcircuit $circuit"
            } elseif {![dict get $nets $net capacitors]} {
                lappend reasons "no capacitor on net $net"
            }
        }
        if {![llength $reasons]} {
            set cap_p [dict get $nets $p cap]
            set cap_n [dict get $nets $n cap]
            set res_p [dict get $nets $p res]
            set res_n [dict get $nets $n res]
            puts [format "%-16s %12.3f %12.3f %+9.2f %14.3f %14.3f %+9.2f" $pair \
                $cap_p $cap_n [mismatch $cap_p $cap_n] $res_p $res_n [mismatch $res_p $res_n]]
            lappend reasons [compare capacitance fF $cap_p $cap_n $cap_share $cap_floor] \
                [compare "wire resistance" ohm $res_p $res_n $res_share $res_floor]
        }
        foreach reason $reasons {
            if {$reason ne ""} {
                puts "FAIL $pair: $reason"
                set failed 1
            }
        }
    }
    if {$failed} {
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    post::run matched_nets matched::main $argv
}
