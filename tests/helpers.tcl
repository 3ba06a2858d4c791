# Small file helpers that the test files share

# Fresh, empty folder under the system temp dir
proc scratch {} {
    close [file tempfile path cacimo]
    file delete $path
    file mkdir $path
    return $path
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

proc read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Exit code and output of a command; stderr counts as output only when redirected
proc execute {args} {
    set code 0
    if {[catch {exec {*}$args} output options]} {
        lassign [dict get $options -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : "none: $output"}]
        regsub {\n?child process exited abnormally$} $output "" output
    }
    list $code $output
}

# What a test needs and cannot find, one phrase each: PROGRAMS on the PATH
# and KIT files under $PDK_ROOT/sky130A
proc missing {programs {kit {}}} {
    set absent {}
    foreach program $programs {
        if {![llength [auto_execok $program]]} {
            lappend absent "$program (not on the PATH)"
        }
    }
    if {[llength $kit] && (![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq "")} {
        lappend absent "PDK_ROOT (not set)"
    } else {
        foreach file $kit {
            set path [file join $::env(PDK_ROOT) sky130A $file]
            if {![file readable $path]} {
                lappend absent "the kit's $path"
            }
        }
    }
    return $absent
}

# Stop a test that cannot run, naming what it lacks
proc need {absent} {
    if {[llength $absent]} {
        error "cannot run without [join $absent {, }]"
    }
}
