# Shared runner for the operating-point studies: corners, the sign-off's model
# loading and parallel ngspice runs whose printed figures are checked before use.

namespace eval study {
    variable jobs 4
    variable tag study

    variable corners {
        tt       {fet tt res nom  cap nom  temp 27  vdd 1.5 label "tt"}
        ss       {fet ss res low  cap low  temp 85  vdd 1.4 label "ss"}
        ff       {fet ff res high cap high temp -40 vdd 1.6 label "ff"}
        ss_cold  {fet ss res low  cap low  temp -40 vdd 1.4 label "ss cold"}
        ff_hot   {fet ff res high cap high temp 85  vdd 1.4 label "ff hot"}
        ss_rhigh {fet ss res high cap high temp 85  vdd 1.4 label "ss, res high"}
        ff_rlow  {fet ff res low  cap low  temp -40 vdd 1.6 label "ff, res low"}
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

# Model loading, line for line as the sign-off writes it

# Cards of one section of a model library, with whole paths, and the sections
# that it calls written out
proc study::section {path name} {
    if {![file readable $path]} {
        error "no model library $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set start [lsearch -regexp $lines "^\\.lib $name\[ \t\]*\$"]
    if {$start < 0} {
        error "no section $name in $path"
    }
    set cards {}
    foreach line [lrange $lines $start+1 end] {
        if {[string match .endl* $line]} {
            return $cards
        }
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word "\"'"}]
        if {[string match ".lib *" $line]} {
            lappend cards {*}[section [file join [file dirname $path] [lindex $words 1]] [lindex $words 2]]
        } elseif {[string match ".include *" $line]} {
            lappend cards ".include [file join [file dirname $path] [lindex $words 1]]"
        } elseif {[string match .* $line]} {
            lappend cards $line
        }
    }
    error "section $name of $path has no .endl"
}

# The kit pairs its passive corners with typical transistors only, so the
# corner's res and cap are swapped into the section of its transistors.
proc study::models {spec {mismatch 0}} {
    global env
    set res [dict get $spec res]
    set cap [dict get $spec cap]
    foreach part {res cap} {
        if {[set $part] ni {nom low high}} {
            error "corner $part must be nom, low or high, not '[set $part]'"
        }
    }
    if {($res eq "nom") != ($cap eq "nom")} {
        error "the kit moves res and cap together: both nom, or each low or high"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }

    set section [dict get $spec fet][expr {$mismatch ? "_mm" : ""}]
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set text [join [section $library $section] \n]
    if {$res ne "nom"} {
        if {[string first res_nom $text] < 0} {
            error "section $section of $library names no passive corner to replace"
        }
        set text [string map [list res_nom res_$res cap_nom cap_$cap res_typical__cap_typical res_${res}__cap_$cap] $text]
    }
    split $text \n
}

# Models, seed, temperature and vdd of one corner; a seed draws a mismatch sample
proc study::header {spec {seed ""}} {
    set lines [models $spec [expr {$seed ne ""}]]
    lappend lines ".option seed=[expr {$seed eq "" ? 1 : $seed}] klu" ".temp [dict get $spec temp]" \
        ".param vdd=[dict get $spec vdd]"
    join $lines \n
}

# The sign-off's ngspice start-up file for this kit
proc study::spiceinit {} {
    join {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" "set ngbehavior=hsa"} \n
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
        if {[catch {header [dict get $study::corners [dict get $run corner]]} header]} {
            fail $header
            stop_on_failures
        }
        write [file join $dir corner.spice] $header\n
        write [file join $dir .spiceinit] [spiceinit]\n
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
