#!/usr/bin/env tclsh
# Operating-point study of the MOSFET resistor (Rmos), written to doc/study_rmos.md

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches thd.tcl]
source [file join $here runner.tcl]

namespace eval study {
    variable here $::here
    variable root $::root
    variable build [file join $::root build study rmos]
    variable tag rmos

    # Circuit
    variable mirror 1.0
    variable buffer 0.9
    variable rin 5000.0
    variable peak 10e-6
    variable vcm 0.42
    variable vcm_sweep {0.37 0.51}
    variable gain_low 2.1
    variable gain_high 2.5

    # Sized rows reach 10 % over gain_high at ss with that corner's Rin.
    # The architecture asks for margin there but gives no figure.
    variable reach_margin 1.1

    # Method
    variable points 64
    variable steps 40
    variable probe 1e-3
    variable body_step 0.05
    variable sizing_rounds 3

    # Rin is a res_high_po of this size, about 5 kOhm at tt 27 C. Only its
    # ratio to tt is used, so the exact length does not matter.
    variable rin_w 1.41
    variable rin_l 20.5


    # Rows with match or reach are resized at ss, starting from w. Match copies
    # the full-on conductance of another row, reach meets the margin above.
    variable rows {
        n18        {device nfet_01v8     type n w 10 l 2}
        nlvt       {device nfet_01v8_lvt type n w 10 l 2}
        plvt       {device pfet_01v8_lvt type p w 30 l 2 match nlvt}
        n18_sized  {device nfet_01v8     type n w 10 l 2 reach 1}
        nlvt_sized {device nfet_01v8_lvt type n w 10 l 2 reach 1}
        plvt_sized {device pfet_01v8_lvt type p w 30 l 2 reach 1}
    }

    variable cases {nom_rail nom_tie cor_rail cor_tie}

}





# Rin deck
proc study::rin_deck {corner} {
    variable rin_w
    variable rin_l
    return [join [list \
        "* Rin res_high_po $rin_w/$rin_l at $corner" \
        ".include corner.spice" \
        "" \
        "Vr r0 0 0.1" \
        "Xrin r0 0 0 sky130_fd_pr__res_high_po w=$rin_w l=$rin_l" \
        "" \
        ".control" \
        "set numdgt=12" \
        "op" \
        "let rin_ohm = -0.1 / i(vr)" \
        "print rin_ohm" \
        ".endc" \
        ".end"] \n]\n
}

# Rmos deck
# Every figure is printed as "name = value". TRIMS holds one dict per trim
# case (name body target amplitude).
proc study::rmos_deck {device type w l corner vcm trims} {
    variable corners
    variable steps
    variable points
    variable probe
    variable body_step
    set spec [dict get $corners $corner]
    set vdd [dict get $spec vdd]

    if {$type eq "n"} {
        set level $vcm
        set rail 0
        set full $vdd
        set sign -1
    } else {
        set level [format_number [expr {$vdd - $vcm}]]
        set rail $vdd
        set full 0
        set sign 1
    }
    set vth "abs(@m.xr.msky130_fd_pr__$device\[vth\])"

    set measure [list \
        "alter vd dc = $probe" \
        "op" \
        "let cur_pos = -i(vsense)" \
        "alter vd dc = -$probe" \
        "op" \
        "let cur_neg = -i(vsense)" \
        "let gmeas = (cur_pos - cur_neg) / [expr {2.0 * $probe}]" \
        "alter vd dc = 0"]

    set lines [list \
        "* Rmos $device W=$w L=$l at $corner, channel at $level V" \
        ".include corner.spice" \
        "" \
        "Vg g 0 $full" \
        "Vd d 0 0" \
        "Ba a 0 V = $level + v(d) / 2" \
        "Bb bsense 0 V = $level - v(d) / 2" \
        "Vsense bsense b 0" \
        "Vbody body 0 $rail" \
        "Xr a g b body sky130_fd_pr__$device W=$w L=$l nf=1" \
        "" \
        ".control" \
        "set numdgt=12" \
        "" \
        "* vectors made here stay in the const plot across analyses" \
        "let lo = 0" "let hi = 0" "let mid = 0" "let iteration = 0" \
        "let gmeas = 0" "let cur_pos = 0" "let cur_neg = 0" \
        "let k = 0" "let vdv = 0" \
        "" \
        "* full on"]
    lappend lines {*}$measure
    lappend lines "op" \
        "let full_vth = $vth" \
        "let full_g = gmeas" \
        "print full_vth full_g" \
        "" \
        "* body effect" \
        "alter vbody dc = [format_number [expr {$rail + $sign * $body_step}]]" \
        "op" \
        "let sb_plus_vth = $vth" \
        "print sb_plus_vth" \
        "alter vbody dc = [format_number [expr {$rail - $sign * $body_step}]]" \
        "op" \
        "let sb_minus_vth = $vth" \
        "print sb_minus_vth"

    foreach trim $trims {
        dict with trim {}
        if {$type eq "n"} {
            set above "let hi = mid"
            set below "let lo = mid"
        } else {
            set above "let lo = mid"
            set below "let hi = mid"
        }

        lappend lines "" \
            "* trim $name" \
            "alter vbody dc = [format_number $body]" \
            "let lo = 0" \
            "let hi = $vdd" \
            "let iteration = 0" \
            "while iteration < $steps" \
            "    let mid = (lo + hi) / 2" \
            "    alter vg dc = mid"
        foreach line $measure {
            lappend lines "    $line"
        }
        lappend lines \
            "    if gmeas > [format_number $target]" \
            "        $above" \
            "    else" \
            "        $below" \
            "    end" \
            "    let iteration = iteration + 1" \
            "end" \
            "let mid = (lo + hi) / 2" \
            "alter vg dc = mid"
        lappend lines {*}$measure
        lappend lines "op" \
            "let ${name}_vctrl = mid" \
            "let ${name}_g = gmeas" \
            "let ${name}_vth = $vth" \
            "print ${name}_vctrl ${name}_g ${name}_vth" \
            "" \
            "* sweep $name" \
            "let k = 0" \
            "while k < $points" \
            "    let vdv = [format_number $amplitude] * sin(2 * pi * k / $points)" \
            "    alter vd dc = vdv" \
            "    op" \
            "    set index = \"\$&k\"" \
            "    let ${name}_sample_\$index = -i(vsense)" \
            "    print ${name}_sample_\$index" \
            "    let k = k + 1" \
            "end" \
            "alter vd dc = 0"
    }

    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}






# Run descriptions
proc study::rin_run {corner} {
    dict create name rin_$corner corner $corner deck [rin_deck $corner] expect rin_ohm
}

proc study::rmos_run {name row corner vcm w trims} {
    variable rows
    variable points
    set spec [dict get $rows $row]
    set expect {full_vth full_g sb_plus_vth sb_minus_vth}
    foreach trim $trims {
        set case [dict get $trim name]
        lappend expect ${case}_vctrl ${case}_g ${case}_vth
        for {set k 0} {$k < $points} {incr k} {
            lappend expect ${case}_sample_$k
        }
    }
    set deck [rmos_deck [dict get $spec device] [dict get $spec type] $w [dict get $spec l] \
        $corner $vcm $trims]
    dict create name $name corner $corner deck $deck expect $expect \
        row $row w $w vcm $vcm trims $trims
}

# Trim cases at gain_low, with Rin nominal (nom) or at the corner (cor) and the
# body on its rail or tied to the channel level
proc study::trims {row corner vcm which} {
    variable rows
    variable corners
    variable mirror
    variable buffer
    variable rin
    variable rin_at
    variable peak
    variable gain_low
    set type [dict get $rows $row type]
    set vdd [dict get $corners $corner vdd]
    if {$type eq "n"} {
        set rail 0
        set level $vcm
    } else {
        set rail $vdd
        set level [expr {$vdd - $vcm}]
    }

    set result {}
    foreach case $which {
        lassign [split $case _] resistor body
        set value [expr {$resistor eq "nom" ? $rin : $rin_at($corner)}]
        lappend result [dict create name $case \
            body [expr {$body eq "rail" ? $rail : $level}] \
            target [expr {$gain_low / (2.0 * $mirror * $buffer * $value)}] \
            amplitude [expr {$buffer * $value * $peak}]]
    }
    return $result
}

proc study::width_text {w} {
    string trimright [string trimright [format %.2f $w] 0] .
}

# Rin at each corner
proc study::measure_rin {} {
    variable corners
    variable rin
    variable rin_at
    variable figure
    set runs {}
    foreach corner [dict keys $corners] {
        lappend runs [rin_run $corner]
    }
    run_all $runs
    set reference $figure(rin_tt,rin_ohm)
    foreach corner [dict keys $corners] {
        set rin_at($corner) [expr {$rin * $figure(rin_$corner,rin_ohm) / $reference}]
    }
}

# Widths of the sized rows
# G is close to proportional to W in triode, so a few proportional steps at ss
# settle the width. Widths are kept on a 10 nm step.
proc study::size_rows {} {
    variable rows
    variable rin_at
    variable mirror
    variable buffer
    variable gain_high
    variable reach_margin
    variable sizing_rounds
    variable figure
    variable vcm
    variable width

    set sized {}
    foreach {row spec} $rows {
        if {[dict exists $spec match] || [dict exists $spec reach]} {
            lappend sized $row
        }
        set width($row) [dict get $spec w]
    }

    for {set round 0} {$round < $sizing_rounds} {incr round} {
        set runs {}
        foreach row $sized {
            lappend runs [rmos_run size${round}_$row $row ss $vcm $width($row) {}]
            if {[dict exists $rows $row match]} {
                set other [dict get $rows $row match]
                lappend runs [rmos_run size${round}_$other $other ss $vcm $width($other) {}]
            }
        }
        run_all $runs

        foreach row $sized {
            if {[dict exists $rows $row match]} {
                set other [dict get $rows $row match]
                set target $figure(size${round}_$other,full_g)
            } else {
                set target [expr {$reach_margin * $gain_high / (2.0 * $mirror * $buffer * $rin_at(ss))}]
            }
            set now $figure(size${round}_$row,full_g)
            set width($row) [expr {round(100.0 * $width($row) * $target / $now) / 100.0}]
        }
    }
}

# Main runs
proc study::measure_rows {} {
    variable rows
    variable corners
    variable cases
    variable vcm
    variable vcm_sweep
    variable width
    set runs {}
    foreach row [dict keys $rows] {
        foreach corner [dict keys $corners] {
            lappend runs [rmos_run ${row}_$corner $row $corner $vcm $width($row) \
                [trims $row $corner $vcm $cases]]
        }
        foreach level $vcm_sweep {
            set tag [string map {. {}} [format %.2f $level]]
            lappend runs [rmos_run ${row}_ff_vcm$tag $row ff $level $width($row) \
                [trims $row ff $level {nom_rail nom_tie}]]
        }
    }
    run_all $runs
}

# Derived quantities
proc study::derive {} {
    variable rows
    variable corners
    variable cases
    variable figure
    variable mirror
    variable buffer
    variable rin
    variable rin_at
    variable body_step
    variable vcm
    variable vcm_sweep
    variable value

    foreach row [dict keys $rows] {
        set type [dict get $rows $row type]
        foreach corner [dict keys $corners] {
            set run ${row}_$corner
            set vdd [dict get $corners $corner vdd]
            set value(vth,$row,$corner) $figure($run,full_vth)
            set value(overdrive,$row,$corner) [expr {$vdd - $vcm - $figure($run,full_vth)}]
            set value(slope,$row,$corner) \
                [expr {1000.0 * ($figure($run,sb_plus_vth) - $figure($run,sb_minus_vth)) * 0.1 / (2.0 * $body_step)}]
            set value(g,$row,$corner) [expr {1e6 * $figure($run,full_g)}]
            set value(reach,$row,$corner) [expr {2.0 * $mirror * $buffer * $rin * $figure($run,full_g)}]
            set value(reach_cor,$row,$corner) \
                [expr {2.0 * $mirror * $buffer * $rin_at($corner) * $figure($run,full_g)}]
            foreach case $cases {
                trim_figures $run $row $corner $vcm $case $corner
            }
        }
        set value(spread,$row) [expr {$figure(${row}_ff,full_g) / $figure(${row}_ss,full_g)}]

        foreach level $vcm_sweep {
            set tag [string map {. {}} [format %.2f $level]]
            foreach case {nom_rail nom_tie} {
                trim_figures ${row}_ff_vcm$tag $row ff $level $case ff_vcm$tag
            }
        }
    }
    foreach corner [dict keys $corners] {
        set value(rin,$corner) [expr {$rin_at($corner) / 1000.0}]
    }
}

proc study::trim_figures {run row corner level case column} {
    variable figure
    variable points
    variable value
    variable rows
    variable corners

    set type [dict get $rows $row type]
    set vdd [dict get $corners $corner vdd]
    set target [dict get [lindex [trims $row $corner $level $case] 0] target]
    set reached $figure($run,${case}_g)
    if {$figure($run,full_g) < $target} {
        foreach name {trim_overdrive vctrl thd hd3} {
            set value(${name}_$case,$row,$column) unreached
        }
        return
    }
    if {abs($reached / $target - 1.0) > 1e-3} {
        fail "$run: $case trim reached [expr {1e6 * $reached}] uS, wanted [expr {1e6 * $target}] uS"
        return
    }

    set vctrl $figure($run,${case}_vctrl)
    set vth $figure($run,${case}_vth)
    if {$type eq "n"} {
        set value(trim_overdrive_$case,$row,$column) [expr {$vctrl - $level - $vth}]
    } else {
        set value(trim_overdrive_$case,$row,$column) [expr {$vdd - $level - $vctrl - $vth}]
    }
    set value(vctrl_$case,$row,$column) $vctrl

    set samples {}
    for {set k 0} {$k < $points} {incr k} {
        lappend samples $figure($run,${case}_sample_$k)
    }
    if {[catch {thd::figures $samples} result]} {
        fail "$run: $case: $result"
        return
    }
    set value(thd_$case,$row,$column) [dict get $result thd_db]
    set value(hd3_$case,$row,$column) [dict get $result hd3_db]
}

# Tables
proc study::row_label {row} {
    variable rows
    variable width
    return "[dict get $rows $row device] [width_text $width($row)]/[dict get $rows $row l]"
}

proc study::number_format {key} {
    switch -glob -- $key {
        slope - thd* - hd3* {return %.1f}
        g {return %.0f}
        reach* - spread - rin {return %.2f}
        default {return %.3f}
    }
}

proc study::show {key row column} {
    variable value
    if {![info exists value($key,$row,$column)]} {
        fail "no figure for $key $row $column"
        return ?
    }
    if {$value($key,$row,$column) eq "unreached"} {
        return "not reached"
    }
    format [number_format $key] $value($key,$row,$column)
}

proc study::corner_table {} {
    variable corners
    variable value
    set lines [list \
        "| Corner | FET models | Temperature | vdd | Resistor and capacitor models | Rin |" \
        "|---|---|---|---|---|---|"]
    foreach {corner spec} $corners {
        dict with spec {}
        lappend lines "| $label | $fet | $temp C | $vdd V | $res | [format %.2f $value(rin,$corner)] kOhm |"
    }
    join $lines \n
}

proc study::quantity_table {key {extra ""}} {
    variable rows
    variable corners
    variable value
    set header "| Candidate |"
    set rule "|---|"
    foreach {corner spec} $corners {
        append header " [dict get $spec label] |"
        append rule "---|"
    }
    if {$extra ne ""} {
        append header " ff / ss |"
        append rule "---|"
    }
    set lines [list $header $rule]
    foreach row [dict keys $rows] {
        set line "| [row_label $row] |"
        foreach corner [dict keys $corners] {
            append line " [show $key $row $corner] |"
        }
        if {$extra ne ""} {
            append line " [format %.2f $value(spread,$row)] |"
        }
        lappend lines $line
    }
    join $lines \n
}

proc study::level_table {} {
    variable rows
    variable vcm
    variable vcm_sweep
    set columns {}
    foreach level [lsort -real [concat $vcm_sweep $vcm]] {
        if {$level == $vcm} {
            lappend columns $level ff
        } else {
            lappend columns $level ff_vcm[string map {. {}} [format %.2f $level]]
        }
    }

    set header "| Candidate |"
    set rule "|---|"
    foreach body {rail tie} {
        foreach {level column} $columns {
            append header " [format %.2f $level] V, body $body |"
            append rule "---|"
        }
    }
    set lines [list $header $rule]
    foreach row [dict keys $rows] {
        set line "| [row_label $row] |"
        foreach case {nom_rail nom_tie} {
            foreach {level column} $columns {
                append line " [show thd_$case $row $column] |"
            }
        }
        lappend lines $line
    }
    join $lines \n
}

proc study::tables {} {
    set sections [list \
        "Corners" [corner_table] \
        "Threshold at full on (V)" [quantity_table vth] \
        "Overdrive at full on (V)" [quantity_table overdrive] \
        "Body-effect slope (mV of threshold per 0.1 V of source-bulk voltage)" [quantity_table slope] \
        "Conductance at full on (uS)" [quantity_table g spread] \
        "Gain reach at full on, Rin of 5 kOhm" [quantity_table reach] \
        "Gain reach at full on, the corner's Rin" [quantity_table reach_cor] \
        "Overdrive at gain 2.1, body on its rail (V)" [quantity_table trim_overdrive_nom_rail] \
        "Overdrive at gain 2.1, body tied (V)" [quantity_table trim_overdrive_nom_tie] \
        "THD at gain 2.1, body on its rail (dB)" [quantity_table thd_nom_rail] \
        "THD at gain 2.1, body tied (dB)" [quantity_table thd_nom_tie] \
        "HD3 at gain 2.1, body on its rail (dB)" [quantity_table hd3_nom_rail] \
        "HD3 at gain 2.1, body tied (dB)" [quantity_table hd3_nom_tie] \
        "THD at gain 2.1 with the corner's Rin, body on its rail (dB)" [quantity_table thd_cor_rail] \
        "THD at gain 2.1 with the corner's Rin, body tied (dB)" [quantity_table thd_cor_tie] \
        "THD at ff and gain 2.1 against the common mode (dB)" [level_table]]
    set text {}
    foreach {title table} $sections {
        lappend text "### $title\n\n$table"
    }
    join $text \n\n
}

# Document
# The template holds the prose. A {{...}} field names a figure, and a field
# that cannot be filled fails the run.
proc study::fill {field} {
    variable width
    variable value
    variable stamp
    set words [split [string trim $field]]
    switch -- [lindex $words 0] {
        tables {return [tables]}
        date {return [dict get $stamp date]}
        ngspice {return [dict get $stamp ngspice]}
        w {
            if {![info exists width([lindex $words 1])]} {
                fail "template: no row [lindex $words 1]"
                return ?
            }
            return [width_text $width([lindex $words 1])]
        }
        spread {
            if {![info exists value(spread,[lindex $words 1])]} {
                fail "template: no row [lindex $words 1]"
                return ?
            }
            return [format %.2f $value(spread,[lindex $words 1])]
        }
        rin {return [format %.2f $value(rin,[lindex $words 1])]}
        default {
            if {[llength $words] != 3} {
                fail "template: bad field {{$field}}"
                return ?
            }
            return [show {*}$words]
        }
    }
}

proc study::write_doc {} {
    variable here
    variable root
    variable stamp
    set version [exec ngspice -v]
    if {![regexp {ngspice-(\S+)} $version -> number]} {
        fail "cannot read the ngspice version"
        set number ?
    }
    set stamp [dict create date [clock format [clock seconds] -format %Y-%m-%d -gmt 1] \
        ngspice ngspice-$number]

    set handle [open [file join $here study_rmos.md.in]]
    set template [read $handle]
    close $handle

    set text {}
    set start 0
    while {[regexp -start $start -indices {\{\{([^\}]*)\}\}} $template whole inner]} {
        append text [string range $template $start [expr {[lindex $whole 0] - 1}]]
        append text [fill [string range $template {*}$inner]]
        set start [expr {[lindex $whole 1] + 1}]
    }
    append text [string range $template $start end]
    stop_on_failures
    write [file join $root doc study_rmos.md] $text
}

# Raw figures, for looking into a result
proc study::dump {} {
    variable value
    variable build
    set lines {}
    foreach key [lsort [array names value]] {
        lappend lines "$key $value($key)"
    }
    write [file join $build values.txt] [join $lines \n]\n
}

file delete -force $study::build
study::measure_rin
study::size_rows
study::measure_rows
study::derive
study::stop_on_failures
study::dump
study::write_doc
puts "rmos: wrote doc/study_rmos.md"
