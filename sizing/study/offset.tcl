#!/usr/bin/env tclsh
# Offset budget by term and phase lag at 12 MHz of the cccs, written to doc/study_offset.md

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here runner.tcl]
source [file join $root sizing mismatch.tcl]
lappend auto_path $root
package require cacimo
set sizes [cacimo::read_cells [file join $root cells cccs.tcl]]

# Gate width of one device of a cell, all fingers and units
proc width {cell} {
    set spec [dict get $::sizes $cell]
    expr {[dict get $spec w] * [dict get $spec fingers] * ([dict exists $spec units] ? [dict get $spec units] : 1)}
}
proc length {cell} {
    dict get $::sizes $cell l
}

namespace eval study {
    variable here $::here
    variable root $::root
    variable build [file join $::root build study offset]
    variable tag offset

    variable sigma_vth $::mismatch_avt

    # Devices of one half: role, instance, model, W (um, all fingers), L
    variable netlist [file join $::root build spice cccs.spice]
    variable devices [list \
        m1 xdut.xsf.xma   nfet_03v3_nvt [width cccs_sf] [length cccs_sf] \
        m2 xdut.xm23p.xma nfet_01v8 [width cccs_m23] [length cccs_m23] \
        m3 xdut.xm23p.xmb nfet_01v8 [expr {[width cccs_m23] * [dict get $::sizes cccs_m23 ratio]}] [length cccs_m23] \
        ib xdut.xpsi.xma  pfet_01v8_lvt [width cccs_psrc] [length cccs_psrc] \
        io xdut.xpso.xma  pfet_01v8_lvt [width cccs_psrc] [length cccs_psrc]]

    # Degeneration bars
    variable rdeg_w [dict get $::sizes cccs_rdeg w]
    variable rdeg_l [dict get $::sizes cccs_rdeg l]
    variable rdeg_units [dict get $::sizes cccs_rdeg units]
    variable mirror [dict get $::sizes cccs_m23 ratio]
    variable gain 2.5
    variable shift 0.001
}

proc study::deck {corner} {
    variable corners
    variable devices
    set spec [dict get $corners $corner]
    set vdd [dict get $spec vdd]
    set lines [list \
        "* cccs small-signal values for the offset budget at $corner" \
        ".include corner.spice" \
        ".include $study::netlist" \
        "" \
        "vdd vdd 0 $vdd" \
        "vss vss 0 0" \
        "ib vdd ibias 10u" \
        "vc vctrl 0 $vdd" \
        "idiff iinn iinp dc 0 ac 1u" \
        "vop ioutp 0 0.5" \
        "von ioutn 0 0.5" \
        "xdut vdd vss iinp iinn ioutp ioutn vctrl ibias cccs" \
        "vr r0 0 0.1" \
        "xrin r0 0 0 0 0 cccs_rin" \
        "vd d0 0 0.1" \
        "xrd d0 0 0 0 0 cccs_rdeg" \
        "vb b1 0 0.1" \
        "xrb b1 0 0 sky130_fd_pr__res_high_po w=$study::rdeg_w l=$study::rdeg_l" \
        "vh h1 0 0.1" \
        "xrh h1 0 0 sky130_fd_pr__res_high_po w=$study::rdeg_w l=[expr {2 * $study::rdeg_l}]" \
        "" \
        ".control" \
        "set numdgt=8" \
        "op" \
        "set level = \"\$&v(iinp)\"" \
        "alter vop dc = \$level" \
        "alter von dc = \$level" \
        "op" \
        "let rin_ohm = -0.1 / i(vr)" \
        "set rin = \"\$&rin_ohm\"" \
        "let rdeg_ohm = -0.1 / i(vd)" \
        "let rdeg_end = -0.2 / i(vb) + 0.1 / i(vh)" \
        "print rin_ohm rdeg_ohm rdeg_end"]
    foreach {role instance model w l} $devices {
        set m "@m.$instance.msky130_fd_pr__$model"
        lappend lines "let ${role}_gm = $m\[gm\]" "let ${role}_id = abs($m\[id\])" "print ${role}_gm ${role}_id"
    }
    # One follower's threshold up by 1 mV, against the gain at vctrl = vdd
    set m1 "@m.xdut.xsf.xma.msky130_fd_pr__nfet_03v3_nvt\[delvto\]"
    lappend lines \
        "let out_zero = i(vop) - i(von)" \
        "set zero = \"\$&out_zero\"" \
        "let delvto0 = $m1" \
        "set base = \"\$&delvto0\"" \
        "alter $m1 = \$base + $study::shift" \
        "op" \
        "let out_shift = i(vop) - i(von) - \$zero" \
        "set shifted = \"\$&out_shift\"" \
        "alter $m1 = \$base" \
        "alter idiff dc = 0.1u" \
        "op" \
        "let gain_full = (i(vop) - i(von) - \$zero) / 0.2u" \
        "let xcheck_ratio = (0 - \$shifted) * \$rin / (gain_full * $study::shift)" \
        "print gain_full xcheck_ratio" \
        "alter idiff dc = 0" \
        "ac dec 40 100k 2g" \
        "let gain_ac = (i(vop) - i(von)) / 2u" \
        "let phase = 180 / pi * cph(gain_ac)" \
        "meas ac phase_low find phase at=100k" \
        "meas ac phase_12m find phase at=12meg" \
        "let phase_lag_deg = phase_low - phase_12m" \
        "let lag = phase_low - phase" \
        "let magnitude = abs(gain_ac)" \
        "meas ac gain_low_f find magnitude at=100k" \
        "let drop = magnitude / gain_low_f" \
        "meas ac f45 when lag=45 cross=1" \
        "meas ac f3db when drop=0.7071 fall=1" \
        "let f45_mhz = f45 / 1e6" \
        "let f3db_mhz = f3db / 1e6" \
        "print phase_lag_deg f45_mhz f3db_mhz" \
        ".endc" \
        ".end"
    join $lines \n
}

# Output offset terms in uA: differential and common-mode sigma of each term
proc study::terms {run} {
    variable figure
    variable sigma_vth
    variable devices
    variable mirror
    variable gain
    variable rdeg_w
    variable rdeg_l
    variable rdeg_units
    set k $mirror
    set rin $figure($run,rin_ohm)

    # A voltage error at a follower acts as an input current of dV / Rin
    set perv [expr {$gain / $rin}]
    foreach {role instance model w l} $devices {
        set svth($role) [expr {[dict get $sigma_vth $model] / sqrt($w * $l)}]
        set gm($role) $figure($run,${role}_gm)
    }

    # Degenerated source: current error of a Vth error, and of the resistor's own error
    set rdeg $figure($run,rdeg_ohm)
    set rend $figure($run,rdeg_end)
    set sigma_r [resistor_sigma $rdeg_w $rdeg_l $rdeg $rend $rdeg_units]
    foreach role {ib io} {
        set share [expr {$gm($role) / (1 + $gm($role) * $rdeg)}]
        set sigma_i($role) [expr {$share * $svth($role)}]
        set sigma_ir($role) [expr {$share * $rdeg * $figure($run,${role}_id) * $sigma_r / $rdeg}]
    }
    set r2 [expr {sqrt(2)}]
    set through [expr {$k + 1 / $gm(m1) * $perv}]
    dict create \
        "follower pair (M1)" [list [expr {$r2 * $svth(m1) * $perv}] 0] \
        "M2 and M3" [list [expr {2 * $gm(m3) * $svth(m2)}] [expr {$gm(m3) * $svth(m2)}]] \
        "follower Ib sources" [list [expr {$r2 * $through * $sigma_i(ib)}] [expr {$k * $sigma_i(ib) / $r2}]] \
        "output sources" [list [expr {$r2 * $sigma_i(io)}] [expr {$sigma_i(io) / $r2}]] \
        "degeneration resistors" [list [expr {$r2 * hypot($through * $sigma_ir(ib), $sigma_ir(io))}] [expr {hypot($k * $sigma_ir(ib), $sigma_ir(io)) / $r2}]]
}

set expect {rin_ohm rdeg_ohm rdeg_end phase_lag_deg f45_mhz f3db_mhz gain_full xcheck_ratio}
foreach {role instance model w l} $study::devices { lappend expect ${role}_gm ${role}_id }
set runs {}
foreach corner [dict keys $study::corners] {
    lappend runs [dict create name offset_$corner corner $corner deck [study::deck $corner] expect $expect]
}
file delete -force $study::build
study::run_all $runs

# The follower term must agree with a simulated 1 mV threshold shift
foreach corner [dict keys $study::corners] {
    set ratio $study::figure(offset_$corner,xcheck_ratio)
    if {abs($ratio - 1) > 0.05} {
        study::fail "$corner: a 1 mV follower shift gives [format %.3f $ratio] of A dV / Rin"
    }
}
study::stop_on_failures

# Table: rows are terms, columns corners, cells "differential / common mode"
set rows {}
set total_diff {}
set total_cm {}
foreach corner [dict keys $study::corners] {
    set terms($corner) [study::terms offset_$corner]
}
foreach term [dict keys $terms(tt)] {
    set line "| $term |"
    foreach corner [dict keys $study::corners] {
        lassign [dict get $terms($corner) $term] d c
        append line " [format %.3f [expr {$d * 1e6}]] / [format %.3f [expr {$c * 1e6}]] |"
    }
    lappend rows $line
}
foreach name {"sigma, all terms" "3 sigma"} scale {1 3} {
    set line "| $name |"
    foreach corner [dict keys $study::corners] {
        set d 0.0
        set c 0.0
        dict for {term pair} $terms($corner) {
            set d [expr {$d + [lindex $pair 0] ** 2}]
            set c [expr {$c + [lindex $pair 1] ** 2}]
        }
        append line " [format %.3f [expr {$scale * sqrt($d) * 1e6}]] / [format %.3f [expr {$scale * sqrt($c) * 1e6}]] |"
    }
    lappend rows $line
}
set line "| simulated over predicted, 1 mV follower shift |"
foreach corner [dict keys $study::corners] {
    append line " [format %.3f $study::figure(offset_$corner,xcheck_ratio)] |"
}
lappend rows $line
set line "| phase lag at 12 MHz, vctrl = vdd (deg) |"
foreach corner [dict keys $study::corners] {
    append line " [format %.1f $study::figure(offset_$corner,phase_lag_deg)] |"
}
lappend rows $line
foreach key {f45_mhz f3db_mhz} label {"frequency of 45 degrees lag (MHz)" "-3 dB bandwidth (MHz)"} {
    set line "| $label |"
    foreach corner [dict keys $study::corners] {
        append line " [format %.0f $study::figure(offset_$corner,$key)] |"
    }
    lappend rows $line
}

set text [string map [list @TABLE@ [join [concat [study::corner_header {Term (sigma, uA)}] $rows] \n] @DATE@ [study::today] @K@ $study::mirror] {# Offset budget of the cccs

This is the output offset of the cccs schematic (build/spice/cccs.spice, from
xschem/cccs.sch and cells/cccs.tcl) by term, from the kit's matching constants
and the small-signal values of its operating point, at every corner and
crossing. Every figure was made by `tclsh sizing/study/offset.tcl` on @DATE@
(ngspice runs in build/study/offset/). It is a hand calculation on simulated
gm values, to be set against the mc bench once that exists.

Each cell gives the sigma of the differential output offset, then that of the
common-mode output offset (the mean of the two outputs), in uA, at a gain of
2.5 (A = 2.5, k = @K@). The terms are:

- a Vth error of a follower acts as an input current of dV / Rin, so the pair
  gives sqrt2 sigmaVth A / Rin at the outputs (a simulated 1 mV shift of one
  follower at vctrl = vdd is compared with A dV / Rin in the second-last row,
  and the script fails if they differ by more than 5 %);
- M2 against M3 in each half, gm3 times their sigmaVth;
- the follower's Ib source adds its error to M2 directly (k sigmaI) and
  through M1's Vgs (sigmaI / gm1 as a voltage error);
- the output source adds its error to its output;
- the degeneration resistors' own mismatch (the body and both heads of each
  of their bars, from the kit's coefficients) moves each source's current by
  the same two paths.

The one signal-ground buffer serves both halves, so its errors move both
inputs together and leave no output offset. The sources are degenerated, so
their current error is gm / (1 + gm Rdeg) times sigmaVth. Mismatch of the
cascodes is left out. The last three rows come from an AC run of the
differential gain at vctrl = vdd, the highest gain: its phase lag at 12 MHz
against its low-frequency phase, the frequency where that lag reaches 45
degrees, and where the magnitude falls by 3 dB. Node X (M1's drain, the gates
of M2 and M3 and the Ib source's drain) and the input node (Rin against M1's
gate) set these poles.

@TABLE@
}]
study::write [file join $root doc study_offset.md] $text
puts "offset: wrote doc/study_offset.md"
