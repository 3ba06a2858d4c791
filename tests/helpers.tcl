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
