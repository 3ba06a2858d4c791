# Readers that the post scripts share. TAG starts every error message, so a
# failure names the bench whose files it read.

namespace eval post {}

# A finite number in plain decimal or exponent form
proc post::number {word} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $word]} {
        return 0
    }
    expr {abs(double($word)) < 1e300}
}

proc post::read_text {tag path} {
    if {![file readable $path]} {
        error "$tag: no file $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} {
        error "$tag: $path is empty"
    }
    return $text
}

# Rows of COLUMNS numbers each, blank lines skipped; WHAT names a row in the error
proc post::read_rows {tag path columns what} {
    set rows {}
    set number 0
    foreach line [split [read_text $tag $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set good [expr {[llength $words] == $columns}]
        foreach word $words {
            if {![number $word]} {
                set good 0
            }
        }
        if {!$good} {
            error "$tag: line $number of $path is not $what: '[string trim $line]'"
        }
        lappend rows [lmap word $words {expr {double($word)}}]
    }
    return $rows
}

# Run a post script's main; any error is one line on stderr and exit 1
proc post::run {tag main argv} {
    if {[catch {$main $argv} message]} {
        if {![string match "$tag: *" $message]} {
            set message "$tag: $message"
        }
        puts stderr [lindex [split $message \n] 0]
        exit 1
    }
}

# The run folder: the first argument, or else $SIGNOFF_DIR
proc post::folder {tag argv} {
    lassign $argv folder
    if {$folder eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "$tag: give the run folder, or set SIGNOFF_DIR"
        }
        set folder $::env(SIGNOFF_DIR)
    }
    return $folder
}
