#!/usr/bin/env tclsh
# Common-mode input current of the cccs at every corner and crossing, written to doc/study_cm_input.md

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here runner.tcl]
source [file join $root sizing mismatch.tcl]
lappend auto_path $root
package require cacimo
set sizes [cacimo::read_cells [file join $root cells cccs.tcl]]

namespace eval study {
    variable root $::root
    variable build [file join $::root build study cm_input]
    variable tag cm_input

    variable netlist [file join $::root build spice cccs.spice]
    variable benches [file join $::root benches]

    # Common-mode current into each input pin, positive into the block
    variable currents {-3e-6 -1.5e-6 0 1.5e-6 3e-6}

    # The trim's differential step and the rated positive peak
    variable step 0.5e-6
    variable peak 5e-6

    # vctrl trimmed to each gain with no common-mode current, or at vdd
    variable settings {g21 2.1 g25 2.5 full ""}

    variable rmos "@m.xdut.xrmos.xm0.msky130_fd_pr__nfet_01v8_lvt"
    variable m1 "@m.xdut.xsf.xma.msky130_fd_pr__nfet_03v3_nvt"
    variable sgf "@m.xdut.xsgf.xm.msky130_fd_pr__nfet_03v3_nvt"
    variable half "@m.xdut.xsgsp.xm.msky130_fd_pr__nfet_01v8"

    # The constant in the ideal gate drive, which the trim takes up
    variable gate_offset 0.4

    # Lift of the signal-ground reference that keeps the input level with the
    # shunt device at the inputs
    variable lift 0.1

    variable shunt_w [expr {[dict get $::sizes cccs_sgs w] * [dict get $::sizes cccs_sgs fingers] / 2.0}]
    variable shunt_l [dict get $::sizes cccs_sgs l]
    variable avt [dict get $::mismatch_avt nfet_01v8]
}

# Index of each common-mode current
proc study::points {} {
    set points {}
    for {set n 0} {$n < [llength $study::currents]} {incr n} {
        lappend points $n
    }
    return $points
}

# Figures printed by each deck, one of each name for every point
proc study::keys {{extra {}}} {
    set keys {}
    foreach n [study::points] {
        foreach name [list vin_lo vo_lo out_lo vin_hi vo_hi out_hi level sg xs vo_cm body x vctrl gds vov out_cm sg_margin m1_margin {*}$extra] {
            lappend keys ${name}_$n
        }
    }
    return $keys
}

# One deck a corner and setting. It trims with no common-mode current, then
# takes both differential steps, zero input and the positive peak at each
# current. EXTRA holds names and expressions read at zero input.
proc study::deck {corner target {netlist ""} {extra {}}} {
    variable currents
    variable step
    variable peak
    variable benches
    variable rmos
    variable m1
    variable sgf
    set lines [list \
        "* cccs common-mode input current at $corner" \
        ".include corner.spice" \
        ".include [expr {$netlist eq "" ? $study::netlist : $netlist}]" \
        "" \
        "xdut vdd vss iinp iinn ioutp ioutn vctrl ibias cccs" \
        "vdd vdd 0 {vdd}" \
        "vss vss 0 0" \
        "ibias vdd ibias 10u" \
        "vctrl vctrl 0 {vdd}" \
        "iin iinn iinp dc 0" \
        "icmp 0 iinp dc 0" \
        "icmn 0 iinn dc 0" \
        "voutp ioutp 0 0.55" \
        "voutn ioutn 0 0.55" \
        "" \
        ".include [file join $benches hold.inc]"]
    if {$target ne ""} {
        lappend lines ".param gain_target = $target" ".include [file join $benches trim.inc]"
    }

    # The figures are kept in the const plot and printed at the end, so that
    # no note from an operating point lands inside a printed line.
    lappend lines "" ".control" "set numdgt=10" "setplot const"
    foreach key [keys [dict keys $extra]] {
        lappend lines "let $key = 0"
    }
    foreach current $currents n [points] {
        lappend lines "" \
            "alter icmp dc = $current" \
            "alter icmn dc = $current" \
            "alter iin dc = -$step" \
            "op" \
            "let vin_lo_$n = v(iinp) - v(iinn)" \
            "let vo_lo_$n = v(xdut.vop) - v(xdut.von)" \
            "let out_lo_$n = i(voutp) - i(voutn)" \
            "alter iin dc = $step" \
            "op" \
            "let vin_hi_$n = v(iinp) - v(iinn)" \
            "let vo_hi_$n = v(xdut.vop) - v(xdut.von)" \
            "let out_hi_$n = i(voutp) - i(voutn)" \
            "alter iin dc = 0" \
            "op" \
            "let level_$n = (v(iinp) + v(iinn)) / 2" \
            "let sg_$n = v(xdut.sg)" \
            "let xs_$n = v(xdut.xs)" \
            "let vo_cm_$n = (v(xdut.vop) + v(xdut.von)) / 2" \
            "let body_$n = v(xdut.body)" \
            "let x_$n = v(xdut.xp)" \
            "let vctrl_$n = v(vctrl)" \
            "let gds_$n = $rmos\[gds\]" \
            "let vov_$n = $rmos\[vgs\] - $rmos\[vth\]" \
            "let out_cm_$n = (i(voutp) + i(voutn)) / 2" \
            "let sg_margin_$n = v(xdut.xs) - v(xdut.sg) - $sgf\[vdsat\]"
        dict for {name expression} $extra {
            lappend lines "let ${name}_$n = $expression"
        }
        lappend lines \
            "alter iin dc = $peak" \
            "op" \
            "let m1_margin_$n = v(xdut.xp) - v(xdut.vop) - $m1\[vdsat\]"
    }
    lappend lines "" "setplot const" "print [keys [dict keys $extra]]" ".endc" ".end"
    return [join $lines \n]\n
}

# Netlist variants, each change made at exactly one place
proc study::replace_once {text from to} {
    set start [string first $from $text]
    if {$start < 0 || [string last $from $text] != $start} {
        error "the netlist has not exactly one '[string trim $from]'"
    }
    string replace $text $start [expr {$start + [string length $from] - 1}] $to
}

# Rmos gate at vctrl plus the buffer outputs' common mode, by an ideal source
proc study::tracking_netlist {text} {
    replace_once $text "\nxrmos vop von vctrl body vdd cccs_rmos\n" \
        "\nxrmos vop von gate body vdd cccs_rmos\negate gate vctrl body offset 1\nvoffset offset 0 $study::gate_offset\n"
}

# One half of the signal-ground shunt device at each input, and the
# signal-ground reference lifted by an ideal source
proc study::split_netlist {text} {
    set shunt {\n\.subckt cccs_sgs d g s vss\n.*?\n\.ends\n}
    if {![regexp $shunt $text cell] || ![regexp {mult=(\d+) m=(\d+)} $cell -> mult m] || $mult % 2 || $m != $mult} {
        error "the netlist has no signal-ground shunt device of an even number of fingers"
    }
    set text [replace_once $text "\nxsgs sg xs vss vss cccs_sgs\n" \
        "\nxsgsp iinp xs vss vss cccs_sgs_half\nxsgsn iinn xs vss vss cccs_sgs_half\n"]
    set text [replace_once $text "\nxsgf xs vb sg vss cccs_sgf\n" \
        "\nvlift lifted vb $study::lift\nxsgf xs lifted sg vss cccs_sgf\n"]
    append text [string map [list "cccs_sgs d" "cccs_sgs_half d" "mult=$mult m=$m" "mult=[expr {$mult / 2}] m=[expr {$m / 2}]"] $cell]
}

# Figures derived from the printed ones, for every point of one run
proc study::derive {name} {
    variable figure
    variable step
    foreach n [points] {
        foreach part {vin vo out} {
            set d($part) [expr {$figure($name,${part}_hi_$n) - $figure($name,${part}_lo_$n)}]
        }
        set figure($name,gain_$n) [expr {$d(out) / (4 * $step)}]
        set figure($name,zin_$n) [expr {$d(vin) / (4 * $step)}]
        set figure($name,a_$n) [expr {$d(vo) / $d(vin)}]
        set figure($name,gt_$n) [expr {$d(out) / $d(vo)}]
    }
}

proc study::zero {} {
    lsearch $study::currents 0
}

proc study::last {} {
    expr {[llength $study::currents] - 1}
}

# Relative change against the point with no common-mode current, in %
proc study::change {name key n} {
    variable figure
    set base $figure($name,${key}_[zero])
    expr {100 * ($figure($name,${key}_$n) - $base) / $base}
}

proc study::delta {name key n} {
    variable figure
    expr {$figure($name,${key}_$n) - $figure($name,${key}_[zero])}
}

# Largest change in size over the sweep, with its sign
proc study::worst {name key} {
    set worst 0
    foreach n [study::points] {
        set value [change $name $key $n]
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

proc study::lowest {name key} {
    variable figure
    set values {}
    foreach n [study::points] {
        lappend values $figure($name,${key}_$n)
    }
    tcl::mathfunc::min {*}$values
}

# Gain change at a common-mode current between the swept points, in %
proc study::change_at {name current} {
    variable currents
    set n [expr {min(max([lsearch -sorted -real -bisect $currents $current], 0), [llength $currents] - 2)}]
    set low [change $name gain $n]
    set high [change $name gain [expr {$n + 1}]]
    set from [lindex $currents $n]
    set to [lindex $currents $n+1]
    expr {$low + ($high - $low) * ($current - $from) / ($to - $from)}
}

# Added sigma of the differential output offset from the shunt halves at the
# inputs, in uA. Their mismatch enters the inputs as a differential current.
proc study::split_sigma {name gain} {
    variable figure
    variable avt
    variable shunt_w
    variable shunt_l
    expr {$gain * sqrt(2) * $figure($name,gm_[zero]) * $avt / sqrt($shunt_w * $shunt_l) * 1e6}
}

proc study::microamps {current} {
    set value [expr {$current * 1e6}]
    if {$value == 0} {
        return 0
    }
    format %+g $value
}

# Table with one column per corner. Each row is a label and a script that
# returns the figure for the corner in $corner.
proc study::table {rows {first Quantity}} {
    variable corners
    set lines [corner_header $first]
    foreach {label script} $rows {
        set line "| $label |"
        foreach corner [dict keys $corners] {
            append line " [format %.3g [apply [list corner "variable figure\n$script" study] $corner]] |"
        }
        lappend lines $line
    }
    join $lines \n
}

proc study::summary_table {} {
    table {
        "vctrl at the 2.1 trim (V)" {set figure(cm_g21_$corner,vctrl_[zero])}
        "vctrl at the 2.5 trim (V)" {set figure(cm_g25_$corner,vctrl_[zero])}
        "largest gain change at 2.1 (%)" {worst cm_g21_$corner gain}
        "largest gain change at 2.5 (%)" {worst cm_g25_$corner gain}
        "worst M1 margin at 2.1 (mV)" {expr {1000 * [lowest cm_g21_$corner m1_margin]}}
        "worst M1 margin at 2.5 (mV)" {expr {1000 * [lowest cm_g25_$corner m1_margin]}}
        "worst M1 margin at vctrl = vdd (mV)" {expr {1000 * [lowest cm_full_$corner m1_margin]}}
    }
}

proc study::sweep_table {setting key {scale ""}} {
    set rows {}
    foreach current $study::currents n [study::points] {
        if {$scale eq ""} {
            if {$current != 0} {
                lappend rows "[microamps $current] uA" "change cm_${setting}_\$corner $key $n"
            }
        } else {
            lappend rows "[microamps $current] uA" "expr {\$figure(cm_${setting}_\$corner,${key}_$n) * $scale}"
        }
    }
    table $rows "Common-mode current"
}

proc study::cause_table {n} {
    set run cm_g25_\$corner
    table [list \
        "input level (mV)" "expr {1000 * \[delta $run level $n\]}" \
        "signal ground (mV)" "expr {1000 * \[delta $run sg $n\]}" \
        "signal-ground buffer X (mV)" "expr {1000 * \[delta $run xs $n\]}" \
        "buffer outputs, common mode (mV)" "expr {1000 * \[delta $run vo_cm $n\]}" \
        "Rmos p-well (mV)" "expr {1000 * \[delta $run body $n\]}" \
        "Rmos overdrive Vgs - Vth, no common-mode current (mV)" "expr {1000 * \$figure($run,vov_\[zero\])}" \
        "node X (mV)" "expr {1000 * \[delta $run x $n\]}" \
        "common-mode output current (nA)" "expr {1e9 * \[delta $run out_cm $n\]}" \
        "input resistance (%)" "change $run zin $n" \
        "follower gain a (%)" "change $run a $n" \
        "Rmos conductance (%)" "change $run gds $n" \
        "output current over buffer output voltage (%)" "change $run gt $n" \
        "gain (%)" "change $run gain $n" \
        "gain, Rmos gate moved with the buffer outputs (%)" "change cm_track_g25_\$corner gain $n"]
}

proc study::lever_table {} {
    table {
        "largest gain change at 2.1 (%)" {worst cm_split_g21_$corner gain}
        "largest gain change at 2.5 (%)" {worst cm_split_g25_$corner gain}
        "buffer outputs at +3 uA, common mode (mV)" {expr {1000 * [delta cm_split_g25_$corner vo_cm [last]]}}
        "input level (V)" {set figure(cm_split_g25_$corner,level_[zero])}
        "worst M1 margin at 2.5 (mV)" {expr {1000 * [lowest cm_split_g25_$corner m1_margin]}}
        "worst signal-ground follower margin (mV)" {expr {1000 * [lowest cm_split_g25_$corner sg_margin]}}
        "signal-ground follower margin as built (mV)" {expr {1000 * [lowest cm_g25_$corner sg_margin]}}
        "added offset sigma at 2.5 (uA)" {split_sigma cm_split_g25_$corner 2.5}
    }
}

proc study::neighbour_table {} {
    table {
        "common-mode output current at the 2.5 trim (uA)" {expr {1e6 * $figure(cm_g25_$corner,out_cm_[zero])}}
        "gain change of the next stage at 2.5 (%)" {change_at cm_g25_$corner $figure(cm_g25_$corner,out_cm_[zero])}
    }
}

# Range of a figure over the corners, as "low to high"
proc study::span {script {digits 3}} {
    variable corners
    set values [lmap corner [dict keys $corners] {apply [list corner "variable figure\n$script" study] $corner}]
    set low [format %.${digits}g [tcl::mathfunc::min {*}$values]]
    set high [format %.${digits}g [tcl::mathfunc::max {*}$values]]
    expr {$low eq $high ? $low : "$low to $high"}
}

# Corners whose gain moves by more than 1 % somewhere in the sweep, at either trim
proc study::findings {} {
    set count 0
    foreach corner [dict keys $study::corners] {
        if {max(abs([worst cm_g21_$corner gain]), abs([worst cm_g25_$corner gain])) > 1} {
            incr count
        }
    }
    return $count
}

proc study::most {script} {
    variable corners
    format %.2g [tcl::mathfunc::max {*}[lmap corner [dict keys $corners] {apply [list corner "variable figure\n$script" study] $corner}]]
}

# Corner of the largest gain change at the 2.5 trim, with Rmos's overdrive there
proc study::largest {} {
    variable figure
    set best {}
    foreach corner [dict keys $study::corners] {
        set change [expr {abs([worst cm_g25_$corner gain])}]
        if {$best eq "" || $change > [lindex $best 0]} {
            set best [list $change $corner]
        }
    }
    set corner [lindex $best 1]
    format "%s, where the trim leaves Rmos the least overdrive (%.3g mV)" \
        [dict get $study::corners $corner label] [expr {1000 * $figure(cm_g25_$corner,vov_[zero])}]
}

# The thinnest M1 margin of the runs at vctrl = vdd, with its corner and current
proc study::thinnest {} {
    variable figure
    set best {}
    foreach corner [dict keys $study::corners] {
        foreach current $study::currents n [study::points] {
            set margin $figure(cm_full_$corner,m1_margin_$n)
            if {$best eq "" || $margin < [lindex $best 0]} {
                set best [list $margin $corner $current [delta cm_full_$corner m1_margin $n]]
            }
        }
    }
    lassign $best margin corner current drop
    set where [format "%.3g mV at %s and %s uA, %.3g mV below its margin with no common-mode current" \
        [expr {1000 * $margin}] [dict get $study::corners $corner label] [microamps $current] [expr {-1000 * $drop}]]
    if {$margin > 0} {
        return "M1 keeps a positive margin throughout. Its thinnest point is $where."
    }
    return "M1 leaves saturation. Its thinnest point is $where."
}

# Source of the figures
proc study::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} commit]} {
        puts stderr "cm_input: no git commit to name: $commit"
        exit 1
    }
    if {[exec git -C $root status --porcelain -- sizing cells xschem benches] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# Runs
if {![file readable $study::netlist]} {
    puts stderr "cm_input: $study::netlist is missing; run make netlists"
    exit 1
}
file delete -force $study::build
file mkdir $study::build
set handle [open $study::netlist]
set netlist [read $handle]
close $handle
set variants {}
foreach {variant transform} {track tracking_netlist split split_netlist} {
    if {[catch {study::$transform $netlist} text]} {
        puts stderr "cm_input: $text"
        exit 1
    }
    set path [file join $study::build cccs_$variant.sub]
    study::write $path $text
    dict set variants $variant $path
}

set runs {}
foreach {setting target} $study::settings {
    foreach corner [dict keys $study::corners] {
        lappend runs [dict create name cm_${setting}_$corner corner $corner \
            deck [study::deck $corner $target] expect [study::keys]]
    }
}
foreach {setting target} {g21 2.1 g25 2.5} {
    foreach corner [dict keys $study::corners] {
        lappend runs [dict create name cm_track_${setting}_$corner corner $corner \
            deck [study::deck $corner $target [dict get $variants track]] expect [study::keys]]
        lappend runs [dict create name cm_split_${setting}_$corner corner $corner \
            deck [study::deck $corner $target [dict get $variants split] [list gm "$study::half\[gm\]"]] \
            expect [study::keys gm]]
    }
}
study::run_all $runs
foreach run $runs {
    study::derive [dict get $run name]
}

set text [string map [list \
    @COMMIT@ [study::commit] \
    @SUMMARY@ [study::summary_table] \
    @FINDINGS@ [study::findings] \
    @CORNERS@ [dict size $study::corners] \
    @RANGE21@ [study::span {expr {abs([worst cm_g21_$corner gain])}}] \
    @RANGE25@ [study::span {expr {abs([worst cm_g25_$corner gain])}}] \
    @LARGEST@ [study::largest] \
    @SPLIT@ [study::span {expr {max(abs([worst cm_split_g21_$corner gain]), abs([worst cm_split_g25_$corner gain]))}}] \
    @THINNEST@ [study::thinnest] \
    @GAIN25@ [study::sweep_table g25 gain] \
    @GAIN21@ [study::sweep_table g21 gain] \
    @M1FULL@ [study::sweep_table full m1_margin 1000] \
    @M1G25@ [study::sweep_table g25 m1_margin 1000] \
    @CAUSE@ [study::cause_table [study::last]] \
    @SG@ [study::span {expr {1000 * [delta cm_g25_$corner sg [last]]}} 2] \
    @VOCM@ [study::span {expr {1000 * [delta cm_g25_$corner vo_cm [last]]}} 3] \
    @VOSPLIT@ [study::span {expr {1000 * [delta cm_split_g25_$corner vo_cm [last]]}}] \
    @TRACK@ [study::most {expr {abs([worst cm_track_g25_$corner gain])}}] \
    @SSTRIM@ [format %.3g $study::figure(cm_g25_ss,vctrl_[study::zero])] \
    @SSVDD@ [dict get $study::corners ss vdd] \
    @NEIGHBOUR@ [study::neighbour_table] \
    @LEVER@ [study::lever_table] \
    @LIFT@ $study::lift \
    @SHUNT@ "[format %g $study::shunt_w]/[format %g $study::shunt_l]"] {# Common-mode input current of the cccs

In the filter each stage's inputs take the previous stage's output currents, so
a common-mode output offset of one stage flows into both inputs of the next.
The cccs returns both Rin to one signal-ground node, held by one buffer for
both halves (doc/cccs.md, change 1), and that buffer sinks the common-mode
input current. The buffer holds its node, but the current drops across each
Rin and lifts both inputs. The followers pass the lift to both buffer outputs,
which are the two ends of Rmos, while the Rmos gate stays at vctrl. This page
gives what that does to the differential gain and to M1's saturation margin,
on the block's schematic at the three corners of the specification and the
four crossings.

Every figure was made by `tclsh sizing/study/cm_input.tcl` at commit
@COMMIT@, which also wrote this page. It runs one ngspice deck a corner and
setting in build/study/cm_input/, on build/spice/cccs.spice and on two variants
of it that the script writes there.

## Method

The same current, from -3 to +3 uA, is driven into iinp and into iinn,
positive into the block. The outputs are held at the input level read with no
input (benches/hold.inc). vctrl is trimmed to a gain of 2.1 or 2.5 with no
common-mode current (benches/trim.inc) and then held for the whole sweep. A
third set of runs holds vctrl at vdd, where M1's margin is least
(doc/study_levels.md, condition 4). At each current the gain
(ioutp - ioutn) / (iinp - iinn) comes from differential steps of -0.5 and
+0.5 uA, as in the trim, and M1's margin is its Vds less its Vdsat with 5 uA
into iinp and out of iinn. A gain change is relative to the gain with no
common-mode current.

At K = 2.5 the Q of an equal-R, equal-C Sallen-Key section moves by five times
the gain's relative change, so we count a gain change of more than 1 % at
3 uA as a finding.

## Result

@SUMMARY@

The gain moves by more than 1 % at @FINDINGS@ of the @CORNERS@ corners. At the
largest current the change is @RANGE21@ % at the 2.1 trim and @RANGE25@ % at
the 2.5 trim. Each cell of the table is the largest change over the sweep,
with its sign. @THINNEST@

Gain change at the 2.5 trim (%):

@GAIN25@

Gain change at the 2.1 trim (%):

@GAIN21@

## M1's margin

M1's margin at the positive peak with vctrl at vdd (mV):

@M1FULL@

At the 2.5 trim (mV):

@M1G25@

Node X is set by M2's current and does not move with the common-mode current,
while the buffer output follows the input level, so M1's Vds loses what the
inputs gain.

## Cause

The table gives the shift of each node, and the change of each factor of the
gain, from no common-mode current to +3 uA per pin at the 2.5 trim. The gain
factors are the differential input resistance, the follower gain a from the
inputs to the buffer outputs and the output current over the buffer outputs'
differential voltage, which holds Rmos and the output mirror.

@CAUSE@

The signal-ground buffer carries the whole common-mode current, twice the
current per pin, and holds its node within @SG@ mV. The inputs rise by the
drop across Rin, and the buffer outputs and the Rmos p-well follow them by
@VOCM@ mV. The p-well tie keeps Rmos's source-to-body voltage, but its gate is
fixed at vctrl, so Rmos loses that much gate overdrive and its conductance
falls by about the shift over its overdrive. The change of the gain is almost
all Rmos's, and Rin and the follower gain hardly move. It is largest at
@LARGEST@. The last row is the same run with the Rmos gate driven by an ideal
source at vctrl plus the buffer outputs' common mode. That leaves at most
@TRACK@ % at the 2.5 trim, which locates the cause.

Rmos has no room to run at more overdrive. At ss the 2.5 trim already sits at
@SSTRIM@ V with vdd at @SSVDD@ V.

## Levers

The block's own common-mode output offset is such a current for the next
stage. The table gives it at the 2.5 trim (positive out of the block) and the
change of the next stage's gain that it causes, read off the sweep above. It
is static, so a tuning loop that sees the same current trims it out, and a
master stage that does not see it leaves it in the filter's Q.

@NEIGHBOUR@

The inputs' common mode can be held instead of the signal-ground node, by
putting one half of the shunt device (@SHUNT@ um each) at each input with its
gate on the signal-ground buffer's X. The common-mode current then goes
straight into the shunt halves, and the buffer's own current flows through
both Rin and lowers the input level. The variant below lifts the
signal-ground reference by an ideal @LIFT@ V to take most of that back. At
+3 uA the buffer outputs then move by @VOSPLIT@ mV, but the gain still moves
by @SPLIT@ % at the largest current. The shunt halves' mismatch then enters the inputs as a differential current,
whose sigma at the outputs is the last row, from the kit's threshold mismatch
and the simulated gm. It is of the order of the whole present offset budget
(doc/study_offset.md), and the Rin pair's mismatch under the buffer's current
adds to it.

@LEVER@

The other lever is to drive the Rmos gate from vctrl through a level shift
that follows the p-well node, which is the buffer outputs' common mode
already. The last row of the cause table is its ideal limit. It needs at least
one more branch, a buffer that adds the p-well's movement to vctrl. Neither
lever fits the present architecture and budgets without a review, and until
one is chosen the filter has to keep the common-mode current into each stage
small, starting with the stage's own common-mode output offset.
}]
study::write [file join $study::root doc study_cm_input.md] $text
puts "cm_input: wrote doc/study_cm_input.md"
