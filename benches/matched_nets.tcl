#!/usr/bin/env tclsh
# Capacitance and series resistance of each pair of matched nets, from a
# netlist extracted with wire resistance (parasitics = "rc")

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

# Elements of the block, each {kind name nodes value}: a capacitor or a wire
# resistor with its value, or a device with its terminals and no value. Any
# line we cannot read stops the report.
proc matched::elements {path statements} {
    set elements {}
    foreach statement $statements {
        lassign $statement number text
        set words [regexp -all -inline {\S+} $text]
        set name [lindex $words 0]
        set letter [string tolower [string index $name 0]]

        # A resistor with a model after its nodes is a device, such as a poly
        # resistor; one with only a value is wire.
        set after [lsearch -all -inline -not [lrange $words 3 end] *=*]
        if {$letter eq "r" && [llength [lsearch -all -regexp $after {^[A-Za-z_]}]]} {
            set letter device
        }

        switch -- $letter {
            c - r {
                if {[llength $words] != 4} {
                    error "line $number of $path is not a two-terminal element with a value: '$text'"
                }
                set kind [expr {$letter eq "c" ? "capacitor" : "resistor"}]
                set value [value [lindex $words 3]]
                if {$value eq ""} {
                    error "$kind $name on line $number of $path has no value we can read: '[lindex $words 3]'"
                }
                lappend elements [list $kind $name [string tolower [lrange $words 1 2]] $value]
            }
            device {
                lappend elements [list device $name [string tolower [lrange $words 1 2]] {}]
            }
            x - m - d - q - j {
                # Nodes come before the model, which is the last word that is not a parameter
                set model [lindex [lsearch -all -not $words *=*] end]
                if {$model < 2} {
                    error "line $number of $path is a device with no nodes or no model: '$text'"
                }
                lappend elements [list device $name [string tolower [lrange $words 1 $model-1]] {}]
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

# For every net asked for: found, whether its own node is there, capacitors,
# capacitance in fF, wire resistors as {node node conductance} and the nodes
# that are device terminals
proc matched::figures {ports elements names} {
    set nets {}
    foreach net $names {
        dict set nets $net {found 0 node 0 capacitors 0 cap 0.0 wires {} terminals {}}
    }
    set owners {}
    foreach node $ports {
        set net [owner $node $nets]
        if {$net ne ""} {
            dict set nets $net found 1
            if {$node eq $net} {
                dict set nets $net node 1
            }
        }
    }

    foreach element $elements {
        lassign $element kind name nodes value
        set owned {}
        foreach node $nodes {
            if {![dict exists $owners $node]} {
                set net [owner $node $nets]
                dict set owners $node $net
                if {$net ne ""} {
                    dict set nets $net found 1
                    if {$node eq $net} {
                        dict set nets $net node 1
                    }
                }
            }
            lappend owned [dict get $owners $node]
        }
        lassign $owned first second

        switch -- $kind {
            capacitor {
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
            resistor {
                # A resistor from one net to another is a device or a short,
                # not wire of either net, so it is left out of both networks.
                if {$first eq $second && $first ne ""} {
                    dict with nets $first {
                        lappend wires [list {*}$nodes [expr {$value == 0.0 ? "short" : 1.0 / $value}]]
                    }
                }
            }
            device {
                foreach node $nodes net $owned {
                    if {$net ne ""} {
                        dict set nets $net terminals $node 1
                    }
                }
            }
        }
    }
    return $nets
}

# Resistance in ohms from NODE to every node of TERMINALS shorted together,
# through WIRES, each {node node conductance} or {node node short}. The
# network is reduced one node at a time, the node with fewest neighbours
# first, which is Gaussian elimination of its conductance matrix.
proc matched::series {net node wires terminals} {
    if {![dict size $terminals]} {
        throw {MATCHED NET} "no device terminal on net $net"
    }

    # The terminals become one node, named "" because no SPICE node is
    # empty, and a wire of zero ohms joins its two ends into one node.
    set alias {}
    foreach terminal [dict keys $terminals] {
        dict set alias $terminal ""
    }
    foreach wire $wires {
        lassign $wire a b conductance
        if {$conductance ne "short"} {
            continue
        }
        set a [root $alias $a]
        set b [root $alias $b]
        if {$a eq $b} {
            continue
        } elseif {$a eq ""} {
            dict set alias $b ""
        } else {
            dict set alias $a $b
        }
    }
    set source [root $alias $node]
    if {$source eq ""} {
        return 0.0
    }

    # Conductance matrix as neighbours and the conductance to each
    set network {}
    foreach wire $wires {
        lassign $wire a b conductance
        if {$conductance eq "short"} {
            continue
        }
        set a [root $alias $a]
        set b [root $alias $b]
        if {$a eq $b} {
            continue
        }
        foreach {here there} [list $a $b $b $a] {
            if {[dict exists $network $here $there]} {
                dict set network $here $there [expr {[dict get $network $here $there] + $conductance}]
            } else {
                dict set network $here $there $conductance
            }
        }
    }

    # Keep what the node reaches
    set reached [dict create $source 1]
    set queue [list $source]
    while {[llength $queue]} {
        set queue [lassign $queue here]
        if {![dict exists $network $here]} {
            continue
        }
        foreach next [dict keys [dict get $network $here]] {
            if {![dict exists $reached $next]} {
                dict set reached $next 1
                lappend queue $next
            }
        }
    }
    if {![dict exists $reached ""]} {
        throw {MATCHED NET} "node $node of net $net reaches no device terminal through its wires"
    }
    set network [dict filter $network script {key links} {dict exists $reached $key}]

    # Eliminate every inner node
    set inner [lsort [lsearch -all -inline -not -exact [dict keys $network] $source]]
    set inner [lsearch -all -inline -not -exact $inner ""]
    while {[llength $inner]} {
        set least [lindex $inner 0]
        set fewest [dict size [dict get $network $least]]
        foreach candidate $inner {
            set degree [dict size [dict get $network $candidate]]
            if {$degree < $fewest} {
                set least $candidate
                set fewest $degree
            }
        }
        set inner [lsearch -all -inline -not -exact $inner $least]

        set links [dict get $network $least]
        dict unset network $least
        set total 0.0
        dict for {neighbour conductance} $links {
            set total [expr {$total + $conductance}]
            dict unset network $neighbour $least
        }
        set neighbours [dict keys $links]
        foreach a $neighbours {
            set share [expr {[dict get $links $a] / $total}]
            foreach b $neighbours {
                if {$a eq $b} {
                    continue
                }
                set added [expr {$share * [dict get $links $b]}]
                if {[dict exists $network $a $b]} {
                    set added [expr {$added + [dict get $network $a $b]}]
                }
                dict set network $a $b $added
            }
        }
    }
    expr {1.0 / [dict get $network $source ""]}
}

# What NODE is joined to in ALIAS, followed to its end
proc matched::root {alias node} {
    while {[dict exists $alias $node] && $node ne ""} {
        set node [dict get $alias $node]
    }
    return $node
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
    if {![llength [lsearch -all -index 0 $elements resistor]]} {
        error "subcircuit $circuit of $path holds no resistor, so it was not extracted with wire resistance"
    }
    set nets [figures $ports $elements [lsort -unique $names]]

    # Series resistance, or why a net has none
    dict for {net figures} $nets {
        dict set nets $net res ""
        dict set nets $net problem ""
        if {![dict get $figures node]} {
            dict set nets $net problem "net $net has no node of its own name"
            continue
        }
        try {
            dict set nets $net res [series $net $net [dict get $figures wires] [dict get $figures terminals]]
        } trap {MATCHED NET} message {
            dict set nets $net problem $message
        }
    }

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
            } elseif {[dict get $nets $net problem] ne ""} {
                lappend reasons [dict get $nets $net problem]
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
                [compare "series resistance" ohm $res_p $res_n $res_share $res_floor]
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
