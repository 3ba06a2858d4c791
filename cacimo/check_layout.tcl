# Run inside Magic: check the layout invariants of the cells named in
# CACIMO_ARGS, a list of "path expect ring" triples (expect: array or single,
# ring: the net that the cell's dict names for its guard ring).
# Prints one line per cell and invariant and exits 1 on any failure.
# Magic exits 0 after an error at the top of a script, so everything in it runs
# under one catch that exits 1.
lappend auto_path [file dirname [file dirname [file normalize [info script]]]]
drc off

proc read_file {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Name of the net under a rectangle of one layer, in the 5 nm units of the
# check, in the cell that Magic has loaded
proc net_at {layer x0 y0 x1 y1} {
    box values {*}[lmap v [list $x0 $y0 $x1 $y1] {format %.3fum [expr {$v * 0.005}]}]
    select clear
    select area $layer
    set net [getnode]
    select clear
    return $net
}

# Returns the count of failed lines
proc check_cells {triples} {
    if {[llength $triples] == 0 || [llength $triples] % 3} {
        error "CACIMO_ARGS holds no list of path, expect and ring triples"
    }
    set failed 0
    set scratch [file join [pwd] build check]
    file mkdir $scratch
    set index 0
    foreach {path expect ring} $triples {
        incr index
        set cell [file rootname [file tail $path]]
        if {$expect ni {array single}} {
            puts "$cell layout: FAIL expect is '$expect', not array or single"
            incr failed
            continue
        }
        if {![regexp {^[a-z][a-z0-9_]*$} $ring]} {
            puts "$cell layout: FAIL ring is '$ring', not a net name"
            incr failed
            continue
        }
        if {[catch {
            if {![file readable $path]} { error "no readable file $path" }
            set magtext [read_file $path]
            cacimo::inv::read_mag $magtext

            # Extract a copy under a name of its own, so the checked file is never
            # rewritten and Magic never reuses a cell of the same name from memory
            set copy c${index}_$cell
            file copy -force $path [file join $scratch $copy.mag]
            file delete -force [file join $scratch $copy.ext]
            load [file join $scratch $copy]
            extract no all
            extract all
            set exttext [read_file [file join $scratch $copy.ext]]
            cacimo::inv::check $magtext $exttext $expect $ring net_at
        } results]} {
            puts "$cell layout: FAIL [lindex [split $results \n] 0]"
            incr failed
            continue
        }
        foreach result $results {
            lassign $result invariant ok detail
            puts "$cell $invariant: [expr {$ok ? {pass} : {FAIL}}] $detail"
            if {!$ok} { incr failed }
        }
    }
    return $failed
}

if {[catch {
    package require cacimo
    check_cells $::env(CACIMO_ARGS)
} failed]} {
    puts "layout check: FAIL [lindex [split $failed \n] 0]"
    exit 1
}
if {$failed} {
    exit 1
}
quit -noprompt
