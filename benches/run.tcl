#!/usr/bin/env tclsh
# Runs one bench deck with ngspice at one corner of the cccs specification, the way the sign-off does

namespace eval bench {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable limits [file join $root signoff cccs.limits.toml]
    variable models {
        parameters_fet_@fet parameters_res_@res parameters_cap_@cap models_global models_fet
        models_resistors models_capacitors models_diodes models_bjt
    }
}

# Corners from the limits file
proc bench::corners {} {
    variable limits
    set handle [open $limits]
    set lines [split [read $handle] \n]
    close $handle

    set found {}
    set corner ""
    foreach line [list {*}$lines {[end]}] {
        if {[regexp {^\s*\[} $line]} {
            if {$corner ne ""} {
                dict set found [dict get $corner name] $corner
            }
            set corner [expr {[string trim $line] eq {[[corner]]} ? {res nom cap nom} : ""}]
        } elseif {$corner ne "" && [regexp {^\s*(\w+)\s*=\s*"?([^"\s#]+)"?} $line - key value]} {
            dict set corner $key $value
        }
    }
    return $found
}

# Model lines of one corner
proc bench::header {name} {
    variable models
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set all [corners]
    if {![dict exists $all $name]} {
        error "no corner $name in the limits file"
    }
    set corner [dict get $all $name]
    set folder [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]
    set lines [list ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach model $models {
        set file [file join $folder [string map [list @fet [dict get $corner process] \
            @res [dict get $corner res] @cap [dict get $corner cap]] $model.spice]]
        if {![file readable $file]} {
            error "model file missing: $file"
        }
        lappend lines ".include $file"
    }
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    list $lines [dict get $corner vdd]
}

# An included file, next to the including one or from the project root, or ""
proc bench::included {deck name} {
    variable root
    foreach file [list [file join [file dirname $deck] $name] [file join $root $name]] {
        if {[file exists $file]} {
            return $file
        }
    }
    return ""
}

# Deck text without its title and .end, the project's includes read in
proc bench::body {deck {nested 0}} {
    set handle [open $deck]
    set lines [split [read $handle] \n]
    close $handle
    if {!$nested} {
        set lines [lrange $lines 1 end]
    }
    set kept {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.end\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {^\s*\.inc\w*\s+["']?([^"'\s]+)} $line - name]
                && [set file [included $deck $name]] ne ""} {
            lappend kept {*}[body $file 1]
        } else {
            lappend kept $line
        }
    }
    return $kept
}

# Write FOLDER/run.sp and its .spiceinit; PARAMS are name=value pairs
proc bench::prepare {deck corner netlist folder {params {}}} {
    file mkdir $folder
    lassign [header $corner] lines vdd
    set text [list "* [file tail $deck] at $corner" {*}$lines ".include \"[file normalize $netlist]\""]
    lappend text {*}[body [file normalize $deck]] ".param vdd=$vdd"
    foreach pair $params {
        lappend text ".param $pair"
    }
    lappend text .end
    set handle [open [file join $folder run.sp] w]
    puts $handle [join $text \n]
    close $handle

    # the sign-off's own start-up settings
    set handle [open [file join $folder .spiceinit] w]
    puts $handle [join {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"
    } \n]
    close $handle
    return $vdd
}

# Start ngspice on a prepared folder and return its channel
proc bench::start {folder} {
    global env
    set saved [array get env SPICE_USERINIT_DIR]
    set env(SPICE_USERINIT_DIR) $folder
    set previous [pwd]
    cd $folder
    try {
        open |[list ngspice -b run.sp >& run.log] w
    } finally {
        cd $previous
        unset env(SPICE_USERINIT_DIR)
        array set env $saved
    }
}

# Wait for the run and return {exit-code log-text}
proc bench::finish {folder channel} {
    set code 0
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : "none: $message"}]
    }
    set handle [open [file join $folder run.log]]
    set log [read $handle]
    close $handle
    list $code $log
}

# Lines the sign-off would take as errors
proc bench::errors {log} {
    set pattern {^\s*(error|fatal)\M|^warning from checkvalid|simulation\(s\) aborted|timestep too small|no such command|^undefined parameter|unable to open}
    lmap line [split $log \n] {
        if {![regexp -nocase $pattern $line]} {
            continue
        }
        string trim $line
    }
}

# {name value ...} of the "name = number" lines, the last value of each
proc bench::figures {log} {
    set found {}
    foreach {- name value} [regexp -all -inline -line {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $log] {
        if {[string is double -strict $value]} {
            dict set found $name $value
        }
    }
    return $found
}

proc bench::main {argv} {
    if {[llength $argv] < 4} {
        puts stderr "usage: run.tcl DECK CORNER NETLIST FOLDER ?NAME=VALUE ...?"
        exit 2
    }
    lassign $argv deck corner netlist folder
    if {[catch {prepare $deck $corner $netlist $folder [lrange $argv 4 end]} message]} {
        puts stderr "run.tcl: $message"
        exit 1
    }
    set folder [file normalize $folder]
    lassign [finish $folder [start $folder]] code log
    set errors [errors $log]
    foreach line $errors {
        puts stderr $line
    }
    dict for {name value} [figures $log] {
        puts "$name = $value"
    }
    exit [expr {$code != 0 || [llength $errors] ? 1 : 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    bench::main $argv
}
