# Magic drawing helpers; every coordinate is an integer in nm

proc cacimo::um {nm} {
    format %.3f [expr {$nm / 1000.0}]
}

proc cacimo::rect {layer x0 y0 x1 y1} {
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# A port label on one rectangle of metal
proc cacimo::port {name layer index x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $name c $layer
    magic::port make $index
}

# Start an empty cell, draw into it, and save it with a fixed timestamp so that
# two builds of the same dict give the same bytes.
proc cacimo::open_cell {name} {
    units microns
    snap internal
    cellname rename (UNNAMED) $name
    load $name
}

proc cacimo::save_cell {name dir} {
    file mkdir $dir
    set path [file join $dir $name.mag]
    select top cell
    save $path
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -line {^timestamp [0-9]+$} $text {timestamp 0} text
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}
