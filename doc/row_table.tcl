#!/usr/bin/env tclsh
# Tables of the block page from the sign-off's spec/values.csv files:
#   tclsh doc/row_table.tcl compare LIMITS SCHEMATIC.csv EXTRACTED.csv
#   tclsh doc/row_table.tcl columns LIMITS VALUES.csv CORNER ...
package require csv

proc fail {message} {
    puts stderr "row_table: $message"
    exit 1
}

proc slurp {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Rows of the specification: name, limits, unit, stretch, in file order
proc read_limits {path} {
    set rows {}
    set row {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq {[[spec]]}} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row [dict create stretch 0 unit {}]
            continue
        }
        if {[string match {\[*} $line]} {
            if {[dict size $row]} {
                lappend rows $row
            }
            set row {}
            continue
        }
        if {![dict size $row]} {
            continue
        }
        if {[regexp {^(name|unit) = "([^"]*)"$} $line -> key value]} {
            dict set row $key $value
        } elseif {[regexp {^(min|max) = (-?[0-9.eE+-]+)$} $line -> key value]} {
            dict set row $key $value
        } elseif {$line eq "stretch = true"} {
            dict set row stretch 1
        }
    }
    if {[dict size $row]} {
        lappend rows $row
    }
    if {![llength $rows]} {
        fail "$path holds no \[\[spec\]\] row"
    }
    foreach row $rows {
        if {![dict exists $row name]} {
            fail "$path has a \[\[spec\]\] row without a name"
        }
    }
    return $rows
}

# Figures by row and place. A place with two figures (mean - 3 sigma and
# mean + 3 sigma) keeps the one further from zero.
proc read_values {path} {
    set lines [split [string trim [slurp $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path does not start with the header row,where,value,unit,netlist"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            fail "$path: cannot read the line '$line'"
        }
        lassign $fields row where value
        if {![string is double -strict $value]} {
            fail "$path: '$value' is not a number in the line '$line'"
        }
        regsub {, 3sigma of [0-9]+ samples$} $where {} where
        set key [list $row $where]
        if {![dict exists $values $key] || abs($value) > abs([dict get $values $key])} {
            dict set values $key $value
        }
    }
    if {![dict size $values]} {
        fail "$path holds no figure"
    }
    return $values
}

proc limit_text {row} {
    set unit [dict get $row unit]
    set suffix [expr {$unit eq "" ? "" : " $unit"}]
    if {[dict exists $row min] && [dict exists $row max]} {
        set text "[dict get $row min] to [dict get $row max]$suffix"
    } elseif {[dict exists $row max]} {
        set text "at most [dict get $row max]$suffix"
    } elseif {[dict exists $row min]} {
        set text "at least [dict get $row min]$suffix"
    } else {
        set text "none"
    }
    if {[dict get $row stretch]} {
        append text " (stretch)"
    }
    return $text
}

# Distance to the nearer limit, positive when the figure meets it
proc margin {row value} {
    set margins {}
    if {[dict exists $row max]} {
        lappend margins [expr {[dict get $row max] - $value}]
    }
    if {[dict exists $row min]} {
        lappend margins [expr {$value - [dict get $row min]}]
    }
    if {![llength $margins]} {
        return -
    }
    return [number [tcl::mathfunc::min {*}$margins]]
}

# Three significant digits, or the decimals of a reference figure
proc decimals {value} {
    if {$value == 0} {
        return 0
    }
    expr {max(0, 2 - int(floor(log10(abs($value)))))}
}

proc number {value {reference {}}} {
    if {$reference eq "" && $value == round($value) && abs($value) < 1000} {
        return [expr {round($value)}]
    }
    set digits [decimals [expr {$reference eq "" ? $value : $reference}]]
    return [format %.${digits}f $value]
}

# A shift from the schematic that the block page explains: 1 dB, 1 degree,
# 0.1 uA, or 2 % of the schematic's figure for any other unit
proc past {row before value} {
    set shift [expr {abs($value - $before)}]
    switch -- [dict get $row unit] {
        dB - deg {
            return [expr {$shift > 1}]
        }
        uA {
            return [expr {$shift > 0.1}]
        }
        default {
            return [expr {$before != 0 && $shift > 0.02 * abs($before)}]
        }
    }
}

proc places {values name} {
    set found {}
    dict for {key value} $values {
        if {[lindex $key 0] eq $name} {
            lappend found [lindex $key 1]
        }
    }
    return $found
}

lassign $argv mode limits
if {$mode eq "compare" && [llength $argv] == 4} {
    set rows [read_limits $limits]
    set schematic [read_values [lindex $argv 2]]
    set extracted [read_values [lindex $argv 3]]
    puts "| Row | Limit | Corner, gain | Schematic | Extracted | Shift | Past 1 dB, 1 deg, 0.1 uA or 2 % | Margin |"
    puts "|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        set name [dict get $row name]
        foreach where [places $extracted $name] {
            set value [dict get $extracted [list $name $where]]
            set shift -
            set before -
            set flag -
            if {[dict exists $schematic [list $name $where]]} {
                set before [dict get $schematic [list $name $where]]
                # A row with limits on both sides is read as a magnitude
                if {[dict exists $row min] && [dict exists $row max]} {
                    set flag [expr {[past $row [expr {abs($before)}] [expr {abs($value)}]] ? "yes" : ""}]
                    set shift [number [expr {abs($value) - abs($before)}] $value]
                } else {
                    set flag [expr {[past $row $before $value] ? "yes" : ""}]
                    set shift [number [expr {$value - $before}] $value]
                }
                set before [number $before]
            }
            regsub { gain_target=} $where {, } place
            puts "| $name | [limit_text $row] | $place | $before | [number $value] | $shift | $flag | [margin $row $value] |"
        }
    }
} elseif {$mode eq "columns" && [llength $argv] > 3} {
    set rows [read_limits $limits]
    set values [read_values [lindex $argv 2]]
    set corners [lrange $argv 3 end]
    puts "| Row | Limit | Gain | [join $corners { | }] |"
    puts "|---|---|---|[string repeat ---| [llength $corners]]"
    foreach row $rows {
        set name [dict get $row name]
        set gains {}
        foreach where [places $values $name] {
            set gain -
            regexp {gain_target=([0-9.]+)} $where -> gain
            if {$gain ni $gains} {
                lappend gains $gain
            }
        }
        foreach gain $gains {
            set line "| $name | [limit_text $row] | $gain |"
            foreach corner $corners {
                set where [expr {$gain eq "-" ? $corner : "$corner gain_target=$gain"}]
                if {[dict exists $values [list $name $where]]} {
                    append line " [number [dict get $values [list $name $where]]] |"
                } else {
                    append line " - |"
                }
            }
            puts $line
        }
    }
} else {
    fail "usage: tclsh doc/row_table.tcl compare LIMITS SCHEMATIC.csv EXTRACTED.csv, or columns LIMITS VALUES.csv CORNER ..."
}
