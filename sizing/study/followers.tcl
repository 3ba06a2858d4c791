#!/usr/bin/env tclsh
# Native against lvt flipped followers for the cccs buffers, written to doc/study_followers.md

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here runner.tcl]

namespace eval study {
    variable here $::here
    variable root $::root
    variable build [file join $::root build study followers]
    variable tag followers
    variable jobs 2

    # 10 uA peak differential input, 2.5 the highest gain of the output swing
    variable peak 5e-6
    variable gain 2.5
    variable rin_w 1.41
    variable rin 5000.0
    variable rsheet 325.0
    variable rdeg 3000.0

    # The output source and cascode have their Vdsat read with the output
    # held here, where both are saturated. At the lvt input level the first
    # cut's cascode gate puts the cascode in triode, and a Vdsat read there
    # comes out too high.
    variable low 0.2

    # Followers of equal gate area (18 um2). avt and ground_avt, in V um, are
    # the kit's matching constants of M1 and of the signal-ground follower.
    variable choices {
        native {model nfet_03v3_nvt w 5 l 0.6 m 6 avt 8.22e-3 ground_avt 8.22e-3}
        lvt {model nfet_01v8_lvt w 5 l 0.3 m 12 avt 5.456e-3 ground_avt 10.89e-3}
    }

    # p-channel signal-ground buffer of the lvt choice. The follower has
    # twice M1's area, which keeps its Vgs low enough at ss cold for the sink
    # under its copy in the reference. vm_ohm sets the buffer output at about
    # 50 uA x vm_ohm.
    variable pfollower {w 5 l 0.6 m 12}
    variable pshunt {W=3 L=1 nf=1 m=2}
    variable vm_ohm 7000.0
}

proc study::res_length {ohm} {
    variable rin_w
    variable rsheet
    format %.4f [expr {$rin_w * $ohm / $rsheet}]
}

proc study::size {spec} {
    return "W=[dict get $spec w] L=[dict get $spec l] nf=1 m=[dict get $spec m]"
}

proc study::area {spec} {
    expr {[dict get $spec w] * [dict get $spec l] * [dict get $spec m]}
}

proc study::param {instance model name} {
    return "@m.$instance.msky130_fd_pr__$model\[$name\]"
}

# The half circuit of the first cut without its signal-ground buffer and
# without M3, with the output held by vout
proc study::common {choice} {
    variable choices
    variable rdeg
    variable rin
    set spec [dict get $choices $choice]
    set model sky130_fd_pr__[dict get $spec model]
    set size [size $spec]
    set deg [res_length $rdeg]
    return [list \
        "* degenerated pmos source of 50 uA" \
        ".subckt isrc vdd vbp out" \
        "xr1 vdd s vdd sky130_fd_pr__res_high_po W=1.41 L=$deg" \
        "x1 out vbp s vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1 m=16" \
        ".ends" \
        "" \
        "* bias from the 10 uA reference" \
        "xn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 m=1" \
        "xn1 vbp ibias vss vss sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 m=5" \
        "xrp0 vdd sp0 vss sky130_fd_pr__res_high_po W=1.41 L=$deg" \
        "xp0 vbp vbp sp0 vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1 m=16" \
        "xpc vdd vcp vcp vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1 m=1" \
        "xncp vcp ibias vss vss sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 m=5" \
        "" \
        "* Rin, follower and M2" \
        "xrin iin sg vss sky130_fd_pr__res_high_po W=1.41 L=[res_length $rin]" \
        "xim vdd vbp x isrc" \
        "x1 x iin vo vss $model $size" \
        "x2 vo x vss vss sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 m=8" \
        "" \
        "* output source and cascode" \
        "xio vdd vbp pc isrc" \
        "xcp iout vcp pc vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=1 nf=1 m=16" \
        "vout iout 0 0.7" \
        "" \
        "* signal peaks: input current, and the Rmos current at gain 2.5" \
        "ipeak iin 0 dc 0" \
        "irmos 0 vo dc 0" \
        "" \
        "* copy of M1 held at its terminal voltages, for the gate capacitance" \
        "vtg tg 0 dc 0 ac 1" \
        "vtd td 0 dc 0" \
        "vts ts 0 dc 0" \
        "xt td tg ts vss $model $size"]
}

# Native signal-ground buffer and reference, as in the first cut
proc study::ground_native {} {
    variable choices
    set size [size [dict get $choices native]]
    return [list \
        "* signal-ground reference and buffer" \
        "xib vdd vbp vb isrc" \
        "xnb vb vb vss vss sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 m=48" \
        "xis vdd vbp xs isrc" \
        "x1s xs vb sg vss sky130_fd_pr__nfet_03v3_nvt $size" \
        "x2s sg xs vss vss sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 m=2"]
}

# The reference stacks a copy of M1 on a resistor, so vt is the input level
# that puts the buffer output at vm. A copy of the p-channel follower takes
# its Vgs off vt, and the buffer adds it back at sg. Both p-channel devices
# have their own n-well tied to the source, to keep body effect out of the
# match.
proc study::ground_lvt {} {
    variable choices
    variable pfollower
    variable pshunt
    variable vm_ohm
    set spec [dict get $choices lvt]
    set model sky130_fd_pr__[dict get $spec model]
    set size [size $spec]
    set pfet sky130_fd_pr__pfet_01v8_lvt
    set psize [size $pfollower]
    return [list \
        "* signal-ground reference" \
        "xir1 vdd vbp vt isrc" \
        "xir2 vdd vbp vt isrc" \
        "xrr vt vt vm vss $model $size" \
        "xrl vm vss vss sky130_fd_pr__res_high_po W=1.41 L=[res_length $vm_ohm]" \
        "xpr vg vg vt vt $pfet $psize" \
        "xsr vg ibias vss vss sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 m=5" \
        "" \
        "* p-channel flipped follower" \
        "xp1 ys vg sg sg $pfet $psize" \
        "xss ys ibias vss vss sky130_fd_pr__nfet_01v8 W=3 L=2 nf=1 m=5" \
        "xp2 sg ys vdd vdd $pfet $pshunt"]
}

# Margins over Vdsat in the signal-ground buffer: follower, its bias
# device and the reference
proc study::ground_margins {choice} {
    set plvt pfet_01v8_lvt
    if {$choice eq "native"} {
        return [list \
            ground_node "v(xs)" \
            sg_follower "v(xs) - v(sg) - [param x1s nfet_03v3_nvt vdsat]" \
            sg_bias "v(xis.s) - v(xs) - abs([param xis.x1 $plvt vdsat])" \
            sg_reference "v(xib.s) - v(vb) - abs([param xib.x1 $plvt vdsat])"]
    }
    return [list \
        ground_node "v(ys)" \
        sg_follower "v(sg) - v(ys) - abs([param xp1 $plvt vdsat])" \
        sg_bias "v(ys) - [param xss nfet_01v8 vdsat]" \
        sg_reference "min(v(vg) - [param xsr nfet_01v8 vdsat], v(xir1.s) - v(vt) - abs([param xir1.x1 $plvt vdsat]))"]
}

proc study::deck {choice corner} {
    variable corners
    variable choices
    variable peak
    variable gain
    variable rin_w
    variable rin
    variable low
    set spec [dict get $corners $corner]
    set model [dict get $choices $choice model]
    set vdsat1 [param x1 $model vdsat]
    set vdsat2 [param x2 nfet_01v8 vdsat]
    set source [param xio.x1 pfet_01v8_lvt vdsat]
    set cascode [param xcp pfet_01v8_lvt vdsat]
    set rmos [expr {$gain * $peak}]

    set lines [list \
        "* cccs half circuit with the $choice follower at $corner" \
        ".include corner.spice" \
        "" \
        "vdd vdd 0 [dict get $spec vdd]" \
        "vss vss 0 0" \
        "ib vdd ibias 10u" \
        "vr r0 0 0.1" \
        "xrtest r0 0 0 sky130_fd_pr__res_high_po W=$rin_w L=[res_length $rin]" \
        ""]
    lappend lines {*}[common $choice] "" {*}[ground_$choice] ""

    # Levels with zero input and the output at the input level
    lappend lines \
        ".control" \
        "set numdgt=8" \
        "op" \
        "let rin_ohm = -0.1 / i(vr)" \
        "let swing = $gain * $peak * rin_ohm" \
        "set level = \"\$&v(iin)\"" \
        "set swing = \"\$&swing\"" \
        "print rin_ohm swing" \
        "alter vout dc = \$level" \
        "op" \
        "let vin = v(iin)" \
        "let vo = v(vo)" \
        "let x = v(x)"
    set names {vin vo x}
    foreach {name expression} [ground_margins $choice] {
        lappend lines "let $name = $expression"
        lappend names $name
    }
    lappend lines \
        "let cascode_level = v(pc) - v(iout) - abs($cascode)" \
        "let gm1 = [param x1 $model gm]" \
        "let cgg1 = [param x1 $model cgg]" \
        "print $names cascode_level gm1 cgg1"

    # Gate capacitance with overlap, from the copy of M1
    lappend lines \
        "set gate = \"\$&v(iin)\"" \
        "set drain = \"\$&v(x)\"" \
        "set src = \"\$&v(vo)\"" \
        "alter vtg dc = \$gate" \
        "alter vtd dc = \$drain" \
        "alter vts dc = \$src" \
        "ac lin 1 1meg 1meg" \
        "let ctotal1 = -imag(i(vtg)) / (2 * pi * 1meg)" \
        "print ctotal1"

    # Negative peak (5 uA out of the input), then positive peak
    lappend lines \
        "alter ipeak dc = $peak" \
        "alter irmos dc = $rmos" \
        "op" \
        "let m2_margin = v(vo) - $vdsat2 - 0.05" \
        "print m2_margin" \
        "alter ipeak dc = -$peak" \
        "alter irmos dc = -$rmos" \
        "op" \
        "let m1_margin = v(x) - v(vo) - $vdsat1" \
        "print m1_margin"

    # Room for the output source and cascode above the swing
    lappend lines \
        "alter ipeak dc = 0" \
        "alter irmos dc = 0" \
        "alter vout dc = $low" \
        "op" \
        "let source_sat = v(xio.s) - v(pc) - abs($source)" \
        "let cascode_sat = v(pc) - v(iout) - abs($cascode)" \
        "let room = v(xio.s) - abs($source) - abs($cascode) - (\$level + \$swing)" \
        "print source_sat cascode_sat room" \
        ".endc" \
        ".end"
    join $lines \n
}

# Derived figures: smallest signal-ground margin, offset terms, per-area gm
proc study::derive {choice corner} {
    variable figure
    variable choices
    variable pfollower
    variable gain
    set run ${choice}_$corner
    set spec [dict get $choices $choice]
    set area [area $spec]
    set rin $figure($run,rin_ohm)

    set figure($run,sg_margin) [expr {min($figure($run,sg_follower), $figure($run,sg_bias),
        $figure($run,sg_reference))}]
    set figure($run,sum_margin) [expr {$figure($run,m2_margin) + $figure($run,room)}]
    set figure($run,gm_area) [expr {$figure($run,gm1) / $area}]

    set sigma [expr {[dict get $spec avt] / sqrt($area)}]
    set figure($run,sigma1) $sigma
    set figure($run,term1) [expr {sqrt(2) * $sigma * $gain / $rin}]

    set ground_area [expr {$choice eq "native" ? $area : [area $pfollower]}]
    set sigma [expr {[dict get $spec ground_avt] / sqrt($ground_area)}]
    set figure($run,sigma_sg) $sigma
    set figure($run,term_sg) [expr {sqrt(2) * $sigma * $gain / $rin}]
}

proc study::table {choice} {
    set keys {
        rin_ohm "Rin (kOhm)" 0.001
        vin "input level (V)" 1
        vo "buffer output (V)" 1
        x "node X (V)" 1
        ground_node "signal-ground buffer, inner node (V)" 1
        swing "swing 2.5 x 5 uA x Rin (mV)" 1000
        m2_margin "1: M2 margin at the negative peak (mV)" 1000
        sg_margin "2: signal-ground buffer margin (mV)" 1000
        room "3: room above the output swing (mV)" 1000
        m1_margin "4: M1 margin at the positive peak (mV)" 1000
        sum_margin "M2 margin plus room (mV)" 1000
        cascode_level "PMOS cascode margin at the input level, first-cut gate bias (mV)" 1000
        gm1 "follower gm (mS)" 1000
        gm_area "follower gm per gate area (uS/um2)" 1e6
        sigma1 "follower sigmaVth (mV)" 1000
        term1 "follower pair term, sqrt2 sigmaVth x 2.5 / Rin (uA)" 1e6
        sigma_sg "signal-ground follower sigmaVth (mV)" 1000
        term_sg "signal-ground pair term (uA)" 1e6
        cgg1 "M1 gate capacitance, cgg (fF)" 1e15
        ctotal1 "M1 gate capacitance with overlap (fF)" 1e15
    }
    figure_table ${choice} $keys
}

# Corner names for running text
proc study::prose {corner} {
    dict get {tt tt ss ss ff ff ss_cold "ss cold" ff_hot "ff hot"
        ss_rhigh "ss with high sheet resistance" ff_rlow "ff with low sheet resistance"} $corner
}

proc study::series {items} {
    if {[llength $items] < 2} {
        return [join $items]
    }
    return "[join [lrange $items 0 end-1] {, }] and [lindex $items end]"
}

# Smallest value of a figure over the corners, and the corner that has it
proc study::worst {choice key} {
    variable corners
    variable figure
    set low ""
    foreach corner [dict keys $corners] {
        set value $figure(${choice}_$corner,$key)
        if {$low eq "" || $value < $low} {
            set low $value
            set where $corner
        }
    }
    list $low $where
}

proc study::negative {choice key} {
    variable corners
    variable figure
    set where {}
    foreach corner [dict keys $corners] {
        if {$figure(${choice}_$corner,$key) <= 0} {
            lappend where $corner
        }
    }
    return $where
}

proc study::span {choice key scale format} {
    variable corners
    variable figure
    set values {}
    foreach corner [dict keys $corners] {
        lappend values [expr {$figure(${choice}_$corner,$key) * $scale}]
    }
    set values [lsort -real $values]
    return "[format $format [lindex $values 0]] to [format $format [lindex $values end]]"
}

proc study::millivolts {value} {
    format %.0f [expr {$value * 1000}]
}

# Closing sentence on the four level conditions of one choice
proc study::level_sentence {choice} {
    variable corners
    set conditions {
        m2_margin "M2's margin"
        sg_margin "the signal-ground buffer's margin"
        room "the room above the output"
        m1_margin "M1's margin"
    }
    set count [llength [dict keys $corners]]
    set words {0 no 1 one 2 two 3 three 4 four 5 five 6 six 7 seven}

    set missed {}
    set low ""
    foreach {key name} $conditions {
        lassign [worst $choice $key] value corner
        set where [negative $choice $key]
        if {[llength $where] > 0} {
            lappend missed "$name is negative at [dict get $words [llength $where]] of the\
                [dict get $words $count] corners, down to [millivolts $value] mV at [prose $corner]"
        }
        if {$low eq "" || $value < $low} {
            lassign [list $value $name $corner] low low_name low_corner
        }
    }
    if {[llength $missed] == 0} {
        return "The $choice choice meets all four level conditions at every corner, with no margin\
            below [millivolts $low] mV ($low_name at [prose $low_corner])."
    }
    set text "In the $choice choice [join $missed {, and }]"
    set both [negative $choice sum_margin]
    if {[llength $both] > 0} {
        set corners_text [series [lmap corner $both {prose $corner}]]
        append text ", and since M2's margin and the room add up to less than zero at\
            $corners_text, no input level meets both there"
    }
    return $text.
}

# Closing sentence on offset and capacitance
proc study::cost_sentence {} {
    variable corners
    variable figure
    foreach choice {native lvt} {
        set term($choice) [lindex [lsort -real [lmap corner [dict keys $corners] {
            set figure(${choice}_$corner,term1)}]] end]
        set cap($choice) [lindex [lsort -real [lmap corner [dict keys $corners] {
            set figure(${choice}_$corner,ctotal1)}]] end]
    }
    set offset [expr {$term(lvt) < $term(native) ? {lvt native} : {native lvt}}]
    set load [expr {$cap(lvt) < $cap(native) ? {lvt native} : {native lvt}}]
    lassign $offset better worse
    set text "The $better follower is better on offset, with a pair term of\
        [span $better term1 1e6 %.2f] uA against [span $worse term1 1e6 %.2f] uA,"
    lassign $load better worse
    append text " and the $better follower on capacitance, with [span $better ctotal1 1e15 %.0f] fF\
        at the input node against [span $worse ctotal1 1e15 %.0f] fF."
    return $text
}

set expect {rin_ohm swing vin vo x ground_node sg_follower sg_bias sg_reference cascode_level gm1 cgg1 ctotal1
    m2_margin m1_margin source_sat cascode_sat room}
set runs {}
foreach choice [dict keys $study::choices] {
    foreach corner [dict keys $study::corners] {
        lappend runs [dict create name ${choice}_$corner corner $corner \
            deck [study::deck $choice $corner] expect $expect]
    }
}
file delete -force $study::build
study::run_all $runs

# Vdsat of the output devices is only valid where both are saturated
foreach choice [dict keys $study::choices] {
    foreach corner [dict keys $study::corners] {
        foreach key {source_sat cascode_sat} {
            if {$study::figure(${choice}_$corner,$key) <= 0} {
                study::fail "${choice}_$corner: $key is not positive with the output at $study::low V"
            }
        }
        study::derive $choice $corner
    }
}
study::stop_on_failures

proc study::wrap {text {width 78}} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } elseif {$line eq ""} {
            set line $word
        } else {
            append line " $word"
        }
    }
    lappend lines $line
    join $lines \n
}

set summary [join [list [study::level_sentence native] [study::level_sentence lvt] [study::cost_sentence]]]
regsub -all {\s+} $summary " " summary

set text [string map [list \
    @NATIVE@ [study::table native] @LVT@ [study::table lvt] \
    @SUMMARY@ [study::wrap $summary] @DATE@ [study::today] \
    @VM@ [format %.0f [expr {$study::vm_ohm / 1000}]]] {# Follower choice for the cccs buffers

We compare two flipped followers for the cccs buffers here, the native
nfet_03v3_nvt of the first cut and an nfet_01v8_lvt, at the three corners of
the specification and the four crossings. Every figure was made by
`tclsh sizing/study/followers.tcl` on @DATE@, which runs one ngspice deck a
choice and corner in build/study/followers/ with the kit's continuous models.

Each deck holds one half of the first cut (sizing/study/cccs_first_cut.sub),
built of kit devices only. It contains the signal-ground buffer and its
reference, Rin (res_high_po, W = 1.41 um, 5 kOhm at tt), the follower M1 with
its shunt device M2 (nfet_01v8, 24/2 um) and its 50 uA degenerated
pfet_01v8_lvt source, and the output source with its PMOS cascode. The output
is held by a voltage source at the input level. M3 and the NMOS cascode are
left out. Every bias comes from a 10 uA reference as in the first cut. M1 has
18 um2 of gate area in both choices, with its body at vss.

## The two choices

The native choice is the first cut's. M1 is an nfet_03v3_nvt of 30/0.6 um,
and the signal-ground buffer is a flipped follower of the same kind whose
gate sits on a 50 uA nfet_01v8 diode. The input level comes out near 0.5 V.

The lvt choice has an nfet_01v8_lvt M1 of 60/0.3 um, and its Vgs puts the
input level at 0.9 to 1.0 V. An n-channel flipped follower cannot put that
out at the signal ground, because its output stays below Vgs(M2) - Vdsat(M1),
about 0.5 V. Its signal-ground buffer is therefore a p-channel flipped
follower, made of a pfet_01v8_lvt follower of 60/0.6 um, a pfet_01v8_lvt
shunt device of 6/1 um to vdd and a 50 uA nfet_01v8 sink. The follower has
twice M1's area so that its Vgs at ss cold leaves the sink under its copy in
the reference saturated, which also brings its pair term close to the native
one.

The reference of the p-channel buffer is fed by two 50 uA sources into node
vt. A copy of M1 standing on a @VM@ kOhm res_high_po sets vt at the input
level that puts the buffer output near 0.35 V. A copy of the p-channel
follower with its own 50 uA sink takes one Vgs off vt for the buffer's gate,
and the buffer adds it back at the signal ground. Both p-channel devices sit
in their own n-well tied to their source, so body effect does not upset the
match. The reference draws 100 uA, twice the native one, and both halves of
the block can share it.

## Conditions and figures

The four numbered rows are the level conditions, as margins that must be
positive.

1. M2's margin at the negative peak is the buffer output minus Vdsat2 minus
   50 mV. The peak is 5 uA drawn out of the input node (about 25 mV across
   Rin) together with the Rmos current at a gain of 2.5, which is 12.5 uA
   into the buffer output.
2. The signal-ground buffer's margin is the smallest Vds over Vdsat, with
   zero input, of its follower, its bias device and the source and sink of
   its reference.
3. The room above the output is vdd minus the degeneration drop, the Vdsat
   of the output source and of its cascode, and the highest output (the
   input level plus 2.5 x 5 uA x Rin). The two Vdsat values are read with the
   output held at 0.2 V, where both devices are saturated, and the script
   fails if they are not.
4. M1's margin at the positive peak (the same currents reversed) is node X
   minus the buffer output minus Vdsat1.

The input level of the lvt choice moves M2's margin and the room by about
the same amount in opposite directions. Their sum therefore shows whether any
value of the reference resistor could meet both. The row below it gives the
PMOS cascode's Vds over Vdsat at the input level with the first cut's cascode
gate, which was set for the native level.

The gm rows are M1's at zero input. sigmaVth is the kit's matching constant
(8.22 mV um for nfet_03v3_nvt, 5.456 mV um for nfet_01v8_lvt and 10.89 mV um
for pfet_01v8_lvt) over the square root of the gate area. A pair of followers
gives sqrt2 sigmaVth x 2.5 / Rin at the outputs at a gain of 2.5, as in
doc/study_offset.md, and this holds for the signal-ground pair as well. The
cgg row is ngspice's operating-point value, which leaves out the overlap
capacitance. The row below it is taken from a 1 MHz AC run of a copy of M1
held at M1's terminal voltages, as its gate current over 2 pi f.

### Native nfet_03v3_nvt follower

@NATIVE@

### nfet_01v8_lvt follower

@LVT@

## Result

@SUMMARY@
}]
study::write [file join $root doc study_followers.md] $text
puts "followers: wrote doc/study_followers.md"
