#!/usr/bin/env tclsh
# DC levels of the cccs at every corner and crossing, written to doc/study_levels.md

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here runner.tcl]
lappend auto_path $root
package require cacimo

namespace eval study {
    variable here $::here
    variable root $::root
    variable build [file join $::root build study levels]
    variable tag levels

    # 10 uA peak differential input, 2.5 the highest gain of the output swing
    variable peak 5e-6
    variable gain_high 2.5
    variable step 0.5e-6

    variable netlist [file join $::root build spice cccs.spice]

    variable nodes {
        vin iinp "input level (signal ground)"
        vo xdut.vop "buffer output (Rmos terminal)"
        x xdut.xp "node X"
        xs xdut.xs "signal-ground buffer X"
        nc xdut.ncp "M3 drain (under the NMOS cascode)"
        pc xdut.pcp "PMOS source drain (over the PMOS cascode)"
    }
}

proc study::vdsat {device model} {
    return "@m.$device.msky130_fd_pr__$model\[vdsat\]"
}

# One deck a corner: zero input, both signal peaks, and the output at the
# input level plus and minus its swing into Rin
proc study::deck {corner {netlist ""}} {
    variable corners
    variable peak
    variable gain_high
    variable step
    set spec [dict get $corners $corner]
    set vdd [dict get $spec vdd]
    set m1 [vdsat xdut.xsf.xma nfet_03v3_nvt]
    set m1s [vdsat xdut.xsgf.xm nfet_03v3_nvt]
    set m2 [vdsat xdut.xm23p.xma nfet_01v8]
    set m3 [vdsat xdut.xm23p.xmb nfet_01v8]
    set cn [vdsat xdut.xcnp.xm nfet_01v8]
    set cp [vdsat xdut.xcpp.xm pfet_01v8_lvt]
    set src [vdsat xdut.xpso.xma pfet_01v8_lvt]
    return [join [list \
        "* cccs DC levels at $corner" \
        ".include corner.spice" \
        ".include [expr {$netlist eq "" ? $study::netlist : $netlist}]" \
        "" \
        "vdd vdd 0 $vdd" \
        "vss vss 0 0" \
        "ib vdd ibias 10u" \
        "vc vctrl 0 $vdd" \
        "idiff iinn iinp dc 0" \
        "vop ioutp 0 0.6" \
        "von ioutn 0 0.6" \
        "xdut vdd vss iinp iinn ioutp ioutn vctrl ibias cccs" \
        "vr r0 0 0.1" \
        "xrin r0 0 0 0 0 cccs_rin" \
        "" \
        ".control" \
        "set numdgt=8" \
        "op" \
        "let rin_ohm = -0.1 / i(vr)" \
        "let swing = $gain_high * $peak * rin_ohm" \
        "set level = \"\$&v(iinp)\"" \
        "set outlow = \"\$&swing\"" \
        "print rin_ohm swing" \
        "alter vop dc = \$level" \
        "alter von dc = \$level" \
        "op" \
        "let vin = v(iinp)" \
        "let vo = v(xdut.vop)" \
        "let x = v(xdut.xp)" \
        "let xs = v(xdut.xs)" \
        "let nc = v(xdut.ncp)" \
        "let pc = v(xdut.pcp)" \
        "let idd_ma = -i(vdd) * 1000" \
        "let m2_vdsat = $m2" \
        "let offset_cm_ua = (i(vop) + i(von)) / 2 * 1e6" \
        "let sg_margin = v(xdut.xs) - v(xdut.sg) - $m1s" \
        "print vin vo x xs nc pc idd_ma m2_vdsat sg_margin offset_cm_ua" \
        "" \
        "alter idiff dc = -$peak" \
        "op" \
        "let m2_margin = v(xdut.vop) - $m2 - 0.05" \
        "let vo_low = v(xdut.vop)" \
        "print m2_margin vo_low" \
        "" \
        "alter idiff dc = $peak" \
        "op" \
        "let m1_margin = v(xdut.xp) - v(xdut.vop) - $m1" \
        "print m1_margin" \
        "" \
        "alter idiff dc = 0" \
        "alter vop dc = \$level - \$outlow" \
        "op" \
        "let low_margin = min(v(ioutp) - v(xdut.ncp) - $cn, v(xdut.ncp) - $m3)" \
        "print low_margin" \
        "alter vop dc = \$level + \$outlow" \
        "op" \
        "let high_margin = min(v(xdut.pcp) - v(ioutp) - $cp, v(xdut.sop) - v(xdut.pcp) - $src)" \
        "print high_margin" \
        "" \
        "alter vop dc = \$level" \
        "alter idiff dc = -$step" \
        "op" \
        "let out_minus = i(vop) - i(von)" \
        "set held = \"\$&out_minus\"" \
        "alter idiff dc = $step" \
        "op" \
        "let gain_full = (i(vop) - i(von) - \$held) / (4 * $step)" \
        "print gain_full" \
        ".endc" \
        ".end"] \n]\n
}

proc study::table {} {
    set keys {
        rin_ohm "Rin (kOhm)" 0.001
        vin "input level (V)" 1
        vo "buffer output (V)" 1
        x "node X (V)" 1
        xs "signal-ground buffer X (V)" 1
        nc "M3 drain (V)" 1
        pc "PMOS source drain (V)" 1
        swing "output swing 2.5 x 5 uA x Rin (mV)" 1000
        m2_margin "1: M2 margin at the negative peak (mV)" 1000
        sg_margin "2: signal-ground follower margin (mV)" 1000
        low_margin "3: output window, low side (mV)" 1000
        high_margin "3: output window, high side (mV)" 1000
        m1_margin "4: M1 margin at the positive peak (mV)" 1000
        idd_ma "supply current (mA)" 1
        gain_full "gain at vctrl = vdd" 1
        offset_cm_ua "common-mode output offset, M3 widened as drawn (uA)" 1
        nocomp_offset_cm_ua "common-mode output offset, M3 equal to M2 (uA)" 1
    }
    figure_table levels $keys
}

# The same circuit with M3 as wide as M2, for the width compensation
file delete -force $study::build
file mkdir $study::build
if {![file readable $study::netlist]} {
    puts stderr "levels: $study::netlist is missing; run make netlists"
    exit 1
}
set handle [open $study::netlist]
set netlist [read $handle]
close $handle
set m3 {(\nXMB db g s vss sky130_fd_pr__nfet_01v8 L=[0-9.]+ W=)([0-9.]+)}
if {![regexp $m3 $netlist -> prefix m3_width]
        || [regsub -all $m3 $netlist "\\1[dict get [cacimo::read_cells [file join $root cells cccs.tcl]] cccs_m23 w]" netlist] != 1} {
    puts stderr "levels: the netlist has not exactly one widened M3 to take away"
    exit 1
}
set nocomp [file join $study::build cccs_no_compensation.sub]
study::write $nocomp $netlist

set expect {rin_ohm swing vin vo x xs nc pc idd_ma m2_vdsat sg_margin offset_cm_ua m2_margin vo_low m1_margin low_margin high_margin gain_full}
set runs {}
foreach corner [dict keys $study::corners] {
    lappend runs [dict create name levels_$corner corner $corner deck [study::deck $corner] expect $expect]
    lappend runs [dict create name nocomp_$corner corner $corner deck [study::deck $corner $nocomp] expect $expect]
}
study::run_all $runs
foreach corner [dict keys $study::corners] {
    set study::figure(levels_$corner,nocomp_offset_cm_ua) $study::figure(nocomp_$corner,offset_cm_ua)
}

set text [string map [list @TABLE@ [study::table] @DATE@ [study::today] @M3@ $m3_width] {# DC levels of the cccs

These are the DC levels of the cccs schematic (xschem/cccs.sch with the sizes
of cells/cccs.tcl, netlisted by make into build/spice/cccs.spice), with no
layout, at the three corners of the specification and at the four crossings.
Every figure was made by `tclsh sizing/study/levels.tcl` on @DATE@, which runs
one ngspice deck a corner in build/study/levels/. vctrl is at vdd, where the Rmos current is largest, and
each output is held at the input level read from the operating point with zero
input.

The four numbered rows are the conditions of the DC-level plan, as margins that
must be positive: M2's Vds at the negative peak (5 uA out of iinp) over its
Vdsat plus 50 mV, the signal-ground follower's Vds over its Vdsat, the output
window with the output at the input level minus (low side: NMOS cascode and M3)
and plus (high side: PMOS cascode and source) the amplified swing of
2.5 x 5 uA x Rin, and M1's Vds over its Vdsat at the positive peak. The gain at
vctrl = vdd is the highest the block reaches, and it must be at least 2.5.
The common-mode output offset is the mean of the two output currents with zero
input (positive out of the block), once as drawn (M3 fingers of @M3@ um) and
once with M3 as wide as M2, which shows what the width compensation does.

@TABLE@
}]
study::write [file join $root doc study_levels.md] $text
puts "levels: wrote doc/study_levels.md"
