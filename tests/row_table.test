# The block page's table script: margins, the offset end it keeps, the shifts
# it marks, and the files it refuses
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here helpers.tcl]

set script [file join $root doc row_table.tcl]

set limit_text {[[spec]]
name = "phase_lag_12m"
figure = "ac.phase_lag_deg"
max = 30
unit = "deg"

[[spec]]
name = "gain_span_high"
figure = "tune.gain_high"
min = 2.5

[[spec]]
name = "offset_diff"
figure = "mc.offset_diff_ua"
min = -3
max = 3
unit = "uA"
}

set header "row,where,value,unit,netlist\n"

proc table {mode lines args} {
    set folder [scratch]
    set limits [write_file [file join $folder limits.toml] $::limit_text]
    set values [write_file [file join $folder values.csv] $::header[join $lines \n]\n]
    set output [execute tclsh $::script $mode $limits {*}[lmap arg $args {expr {$arg eq "VALUES" ? $values : $arg}}] 2>@1]
    file delete -force $folder
    return $output
}

proc line_of {output row} {
    foreach line [split [lindex $output 1] \n] {
        if {[string match "| $row |*" $line]} {
            return $line
        }
    }
    return {}
}

test margin-max {a figure just over a maximum has a negative margin} -body {
    line_of [table compare {{phase_lag_12m,tt gain_target=2.1,30.01,deg,layout}} VALUES VALUES] phase_lag_12m
} -result {| phase_lag_12m | at most 30 deg | tt, 2.1 | 30.0 | 30.0 | 0.0 |  | -0.0100 |}

test margin-min {a figure just under a minimum has a negative margin} -body {
    line_of [table compare {{gain_span_high,ss,2.499,,layout}} VALUES VALUES] gain_span_high
} -result {| gain_span_high | at least 2.5 | ss | 2.50 | 2.50 | 0.00 |  | -0.001000 |}

test offset-end-order-1 {the offset end further from zero is kept, negative first} -body {
    line_of [table columns [list \
        {offset_diff,"tt gain_target=2.5, 3sigma of 40 samples",-3.05,uA,layout} \
        {offset_diff,"tt gain_target=2.5, 3sigma of 40 samples",2.1,uA,layout}] VALUES tt] offset_diff
} -result {| offset_diff | -3 to 3 uA | 2.5 | -3.05 |}

test offset-end-order-2 {the offset end further from zero is kept, positive first} -body {
    line_of [table columns [list \
        {offset_diff,"tt gain_target=2.5, 3sigma of 40 samples",2.1,uA,layout} \
        {offset_diff,"tt gain_target=2.5, 3sigma of 40 samples",-3.05,uA,layout}] VALUES tt] offset_diff
} -result {| offset_diff | -3 to 3 uA | 2.5 | -3.05 |}

test shift-marked {a shift of 1.01 degrees is marked and one of 0.99 is not} -body {
    set folder [scratch]
    set limits [write_file [file join $folder limits.toml] $::limit_text]
    set before [write_file [file join $folder before.csv] "${::header}phase_lag_12m,tt gain_target=2.1,20,deg,schematic\nphase_lag_12m,ss gain_target=2.1,20,deg,schematic\n"]
    set after [write_file [file join $folder after.csv] "${::header}phase_lag_12m,tt gain_target=2.1,21.01,deg,layout\nphase_lag_12m,ss gain_target=2.1,20.99,deg,layout\n"]
    set output [execute tclsh $::script compare $limits $before $after 2>@1]
    file delete -force $folder
    lmap line [lrange [split [lindex $output 1] \n] 2 end] {lindex [split $line |] 7}
} -result {{ yes } {  }}

test offset-magnitude {an offset that changes sign is compared by magnitude, and 0.11 uA is marked} -body {
    set folder [scratch]
    set limits [write_file [file join $folder limits.toml] $::limit_text]
    set before [write_file [file join $folder before.csv] "${::header}offset_diff,\"tt gain_target=2.5, 3sigma of 40 samples\",-2.0,uA,schematic\n"]
    set after [write_file [file join $folder after.csv] "${::header}offset_diff,\"tt gain_target=2.5, 3sigma of 40 samples\",2.11,uA,layout\n"]
    set output [execute tclsh $::script compare $limits $before $after 2>@1]
    file delete -force $folder
    lindex [split [lindex $output 1] \n] 2
} -result {| offset_diff | -3 to 3 uA | tt, 2.5 | -2 | 2.11 | 0.11 | yes | 0.890 |}

test missing-values {a missing values file fails} -body {
    set folder [scratch]
    set limits [write_file [file join $folder limits.toml] $::limit_text]
    set output [execute tclsh $::script columns $limits [file join $folder none.csv] tt 2>@1]
    file delete -force $folder
    list [lindex $output 0] [string match "*none.csv is missing*" [lindex $output 1]]
} -result {1 1}

test garbled-value {a figure that is not a number fails} -body {
    set output [table columns {{phase_lag_12m,tt gain_target=2.1,2x1,deg,layout}} VALUES tt]
    list [lindex $output 0] [string match "*is not a number*" [lindex $output 1]]
} -result {1 1}

test garbled-header {a file without the sign-off's header fails} -body {
    set folder [scratch]
    set limits [write_file [file join $folder limits.toml] $::limit_text]
    set values [write_file [file join $folder values.csv] "phase_lag_12m,tt,20,deg,layout\n"]
    set output [execute tclsh $::script columns $limits $values tt 2>@1]
    file delete -force $folder
    list [lindex $output 0] [string match "*header*" [lindex $output 1]]
} -result {1 1}

test empty-limits {a limits file with no row fails} -body {
    set folder [scratch]
    set limits [write_file [file join $folder limits.toml] "kind = \"analog\"\n"]
    set values [write_file [file join $folder values.csv] "${::header}phase_lag_12m,tt,20,deg,layout\n"]
    set output [execute tclsh $::script columns $limits $values tt 2>@1]
    file delete -force $folder
    list [lindex $output 0] [string match "*no \\\[\\\[spec\\\]\\\] row*" [lindex $output 1]]
} -result {1 1}

cleanupTests
