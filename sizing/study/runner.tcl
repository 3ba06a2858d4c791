# Shared runner for the operating-point studies: corners, model includes and
# parallel ngspice runs whose printed figures are checked before use.

namespace eval study {
    variable jobs 4
    variable tag study

    variable corners {
        tt       {fet tt res nom  temp 27  vdd 1.5 label "tt"}
        ss       {fet ss res low  temp 85  vdd 1.4 label "ss"}
        ff       {fet ff res high temp -40 vdd 1.6 label "ff"}
        ss_cold  {fet ss res low  temp -40 vdd 1.4 label "ss cold"}
        ff_hot   {fet ff res high temp 85  vdd 1.4 label "ff hot"}
        ss_rhigh {fet ss res high temp 85  vdd 1.4 label "ss, res high"}
        ff_rlow  {fet ff res low  temp -40 vdd 1.6 label "ff, res low"}
    }

    variable figure
    variable failures {}
}

proc study::fail {message} {
    variable failures
    lappend failures $message
}

proc study::stop_on_failures {} {
    variable failures
    variable tag
    if {[llength $failures] == 0} {
        return
    }
    foreach message $failures {
        puts stderr "$tag: $message"
    }
    puts stderr "$tag: [llength $failures] failures, nothing written"
    exit 1
}

proc study::format_number {value} {
    format %.12g $value
}

# Corner model include
proc study::corner_include {corner} {
    variable corners
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        puts stderr "$study::tag: PDK_ROOT is not set"
        exit 1
    }
    set base [file join $env(PDK_ROOT) sky130A libs.tech combined continuous]
    set spec [dict get $corners $corner]
    set res [dict get $spec res]

    set lines [list \
        "* sky130A continuous models, corner $corner" \
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    foreach name [list parameters_fet_[dict get $spec fet] parameters_res_$res parameters_cap_$res \
            models_global models_fet models_resistors models_capacitors models_diodes models_bjt] {
        set path [file join $base $name.spice]
        if {![file readable $path]} {
            puts stderr "$study::tag: model file missing: $path"
            exit 1
        }
        lappend lines ".include $path"
    }
    return [join $lines \n]\n
}

# Running
proc study::start {run} {
    variable active
    variable output
    set name [dict get $run name]
    set dir [dict get $run dir]
    set here [pwd]
    cd $dir
    set channel [open |[list ngspice -b deck.cir 2>@1] r]
    cd $here
    fconfigure $channel -blocking 0
    set output($name) ""
    fileevent $channel readable [list study::collect $run $channel]
    incr active
}

proc study::collect {run channel} {
    variable active
    variable output
    variable done
    set name [dict get $run name]
    append output($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set log [file join [dict get $run dir] ngspice.log]
    set handle [open $log w]
    puts -nonewline $handle $output($name)
    close $handle
    if {$status} {
        fail "$name: ngspice failed ($message), see $log"
    }
    check $run $output($name)
    unset output($name)
    incr active -1
    set done 1
}

# Any error or warning line fails the run, as does a missing figure.
proc study::check {run text} {
    variable figure
    set name [dict get $run name]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|warning|fatal)|singular|too small|converge|abort} $line]} {
            fail "$name: $line"
        }
        if {[regexp {^([a-z][a-z0-9_]*) = (\S+)$} [string trim $line] -> key value]} {
            if {![string is double -strict $value]
                    || [catch {expr {abs(double($value)) < 1e300}} finite] || !$finite} {
                fail "$name: $key is not a number: $value"
            } else {
                set figure($name,$key) $value
            }
        }
    }
    foreach key [dict get $run expect] {
        if {![info exists figure($name,$key)]} {
            fail "$name: no $key"
        }
    }
}

proc study::run_all {runs} {
    variable jobs
    variable active 0
    variable done
    set queue {}
    foreach run $runs {
        set dir [file join $study::build [dict get $run name]]
        file delete -force $dir
        file mkdir $dir
        write [file join $dir corner.spice] [corner_include [dict get $run corner]]
        # kit settings for ngspice, one thread per run
        write [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
        write [file join $dir deck.cir] [dict get $run deck]
        lappend queue [dict set run dir $dir]
    }

    while {[llength $queue] > 0 || $active > 0} {
        while {$active < $jobs && [llength $queue] > 0} {
            start [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait study::done
    }
    stop_on_failures
}

proc study::write {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Header and rule of a markdown table with one column per corner
proc study::corner_header {first} {
    variable corners
    set header "| $first |"
    set rule "|---|"
    foreach corner [dict keys $corners] {
        append header " [dict get $corners $corner label] |"
        append rule "---|"
    }
    list $header $rule
}

# Table of figures: one row for each {key label scale}, one column for each corner,
# read from the runs named PREFIX_CORNER
proc study::figure_table {prefix keys} {
    variable corners
    variable figure
    set lines [corner_header Quantity]
    foreach {key label scale} $keys {
        set line "| $label |"
        foreach corner [dict keys $corners] {
            append line " [format %.3g [expr {$figure(${prefix}_$corner,$key) * $scale}]] |"
        }
        lappend lines $line
    }
    join $lines \n
}

proc study::today {} {
    clock format [clock seconds] -format %Y-%m-%d -gmt 1
}
