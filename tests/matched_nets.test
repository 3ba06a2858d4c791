# The matched-net report: pairs on either side of its limits, what it counts
# on a net, series resistance of hand-made networks, the netlists it refuses,
# and cccs_sf and the block as Magic extracts them
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here helpers.tcl]

set script [file join $root benches matched_nets.tcl]
set cases [file join $here cases matched]

# Exit code and output of the report on NETLIST, a file of tests/cases/matched
# unless it is a full path; stderr is included and the folder written as CASES
proc report {netlist args} {
    if {[file pathtype $netlist] eq "relative"} {
        set netlist [file join $::cases $netlist]
    }
    lassign [execute tclsh $::script $netlist {*}$args 2>@1] code output
    list $code [string map [list $::cases CASES] $output]
}

# Exit code and the lines after the three header lines, spaces squeezed
proc rows {netlist args} {
    lassign [report $netlist {*}$args] code output
    list $code [lmap line [lrange [split $output \n] 3 end] {join [regexp -all -inline {\S+} $line]}]
}

# SPICE values
source $script

foreach {number word value} {
    1 5f 5e-15  2 0.01P 1e-14  3 7250a 7.25e-15  4 2.5e-15 2.5e-15  5 .5p 5e-13
    6 4n 4e-9  7 3u 3e-6  8 7500m 7.5  9 0.0125k 12.5  10 1.5meg 1.5e6
    11 2MEG 2e6  12 1g 1e9  13 4e1 40  14 7 7
} {
    test value-1.$number "$word reads as $value" -body {
        set read [matched::value $word]
        expr {abs($read - $value) <= 1e-12 * $value}
    } -result 1
}

set number 1
foreach word {5q -1f 1..5 f 1e 1e999 5fF {}} {
    test value-2.$number "'$word' is no value" -body {
        matched::value $word
    } -result {}
    incr number
}

# Block netlist with the default pairs
test matched-1.1 {the block's eight pairs, balanced, pass} -body {
    rows cccs.spice
} -result [list 0 [list \
    {iinp/iinn 12.000 12.000 +0.00 20.000 20.000 +0.00} \
    {xp/xn 7.250 7.250 +0.00 40.000 40.000 +0.00} \
    {vop/von 3.500 3.500 +0.00 1.100 1.100 +0.00} \
    {sip/sin 25.000 25.000 +0.00 500.000 500.000 +0.00} \
    {sop/son 1.500 1.500 +0.00 33.000 33.000 +0.00} \
    {ncp/ncn 0.800 0.800 +0.00 2.500 2.500 +0.00} \
    {pcp/pcn 0.600 0.600 +0.00 6.000 6.000 +0.00} \
    {ioutp/ioutn 4.000 4.000 +0.00 0.900 0.900 +0.00}]]

test matched-1.2 {the header names the subcircuit, the ratio and the limits} -body {
    lassign [report cccs.spice] code output
    lrange [split $output \n] 0 2
} -result {{matched nets of subcircuit cccs in CASES/cccs.spice} {mismatch is (p - n) over the mean of p and n, with limits of 2 % or 0.2 fF and 2 % or 0.2 ohm, whichever is larger} {pair                 cap_p_fF     cap_n_fF   cap_pct      res_p_ohm      res_n_ohm   res_pct}}

test matched-1.3 {pairs may be given, in any case} -body {
    rows cccs.spice "IINP/IINN xn/xp"
} -result {0 {{IINP/IINN 12.000 12.000 +0.00 20.000 20.000 +0.00} {xn/xp 7.250 7.250 +0.00 40.000 40.000 +0.00}}}

# Limits, each in both orders past them
set limits {
    cin {capacitance 1.98 fF apart at 100 fF passes} 0
        {{cin_p/cin_n 100.990 99.010 +1.98 10.000 10.000 +0.00}}
    cout {capacitance 2.02 fF apart at 100 fF fails, p larger} 1
        {{cout_p/cout_n 101.010 98.990 +2.02 10.000 10.000 +0.00}
        {FAIL cout_p/cout_n: capacitance 101.010 and 98.990 fF differ by 2.020 fF, more than the limit of 2.000 fF}}
    crev {capacitance 2.02 fF apart at 100 fF fails, n larger} 1
        {{crev_p/crev_n 98.990 101.010 -2.02 10.000 10.000 +0.00}
        {FAIL crev_p/crev_n: capacitance 98.990 and 101.010 fF differ by 2.020 fF, more than the limit of 2.000 fF}}
    fin {capacitance 0.18 fF apart at 5 fF passes on the floor} 0
        {{fin_p/fin_n 5.090 4.910 +3.60 10.000 10.000 +0.00}}
    fout {capacitance 0.22 fF apart at 5 fF fails, p larger} 1
        {{fout_p/fout_n 5.110 4.890 +4.40 10.000 10.000 +0.00}
        {FAIL fout_p/fout_n: capacitance 5.110 and 4.890 fF differ by 0.220 fF, more than the limit of 0.200 fF}}
    frev {capacitance 0.22 fF apart at 5 fF fails, n larger} 1
        {{frev_p/frev_n 4.890 5.110 -4.40 10.000 10.000 +0.00}
        {FAIL frev_p/frev_n: capacitance 4.890 and 5.110 fF differ by 0.220 fF, more than the limit of 0.200 fF}}
    rin {resistance 1.98 ohm apart at 100 ohm passes, p larger} 0
        {{rin_p/rin_n 10.000 10.000 +0.00 100.990 99.010 +1.98}}
    rinrev {resistance 1.98 ohm apart at 100 ohm passes, n larger} 0
        {{rinrev_p/rinrev_n 10.000 10.000 +0.00 99.010 100.990 -1.98}}
    rout {resistance 2.02 ohm apart at 100 ohm fails, p larger} 1
        {{rout_p/rout_n 10.000 10.000 +0.00 101.010 98.990 +2.02}
        {FAIL rout_p/rout_n: series resistance 101.010 and 98.990 ohm differ by 2.020 ohm, more than the limit of 2.000 ohm}}
    rrev {resistance 2.02 ohm apart at 100 ohm fails, n larger} 1
        {{rrev_p/rrev_n 10.000 10.000 +0.00 98.990 101.010 -2.02}
        {FAIL rrev_p/rrev_n: series resistance 98.990 and 101.010 ohm differ by 2.020 ohm, more than the limit of 2.000 ohm}}
    rfin {resistance 0.18 ohm apart at 5 ohm passes on the floor, p larger} 0
        {{rfin_p/rfin_n 10.000 10.000 +0.00 5.090 4.910 +3.60}}
    rfinrev {resistance 0.18 ohm apart at 5 ohm passes on the floor, n larger} 0
        {{rfinrev_p/rfinrev_n 10.000 10.000 +0.00 4.910 5.090 -3.60}}
    rfout {resistance 0.22 ohm apart at 5 ohm fails, p larger} 1
        {{rfout_p/rfout_n 10.000 10.000 +0.00 5.110 4.890 +4.40}
        {FAIL rfout_p/rfout_n: series resistance 5.110 and 4.890 ohm differ by 0.220 ohm, more than the limit of 0.200 ohm}}
    rfrev {resistance 0.22 ohm apart at 5 ohm fails, n larger} 1
        {{rfrev_p/rfrev_n 10.000 10.000 +0.00 4.890 5.110 -4.40}
        {FAIL rfrev_p/rfrev_n: series resistance 4.890 and 5.110 ohm differ by 0.220 ohm, more than the limit of 0.200 ohm}}
}
set number 1
foreach {net title code lines} $limits {
    test matched-2.$number $title -body {
        rows limits.spice ${net}_p/${net}_n
    } -result [list $code [lrange $lines 0 end]]
    incr number
}

# What a net's figures hold
test matched-3.1 {a capacitor between two pieces of a net is left out, one to the other net of the pair is not} -body {
    rows limits.spice inner_p/inner_n
} -result {0 {{inner_p/inner_n 12.000 12.000 +0.00 20.000 20.000 +0.00}}}

test matched-3.2 {a resistor from one net to the other is wire of neither} -body {
    rows limits.spice cross_p/cross_n
} -result {0 {{cross_p/cross_n 10.000 10.000 +0.00 10.000 10.000 +0.00}}}

# By hand, hand_p is 5 + 10 * 30 / (10 + 30) = 12.5 ohm: the stub carries no
# current, the jumper puts the 10 ohm leg's end on a device, and the wire
# between the two devices is shorted. In bridge_n, with 1 A into the net's node
# and the devices at 0 V, the nodes are at a = 4/7 and b = 3/7 of the node's
# voltage V, and the current (V - 4V/7) / 10 + (V - 3V/7) / 20 = V / 14 gives
# 14 ohm.
test matched-3.4 {series resistance of two hand-made networks} -body {
    rows limits.spice hand_p/bridge_n
} -result {1 {{hand_p/bridge_n 10.000 10.000 +0.00 12.500 14.000 -11.32} {FAIL hand_p/bridge_n: series resistance 12.500 and 14.000 ohm differ by 1.500 ohm, more than the limit of 0.265 ohm}}}

test matched-3.5 {a net whose own node is a device terminal has no series resistance} -body {
    rows limits.spice tap_p/tap_n
} -result {0 {{tap_p/tap_n 10.000 10.000 +0.00 0.000 0.150 -200.00}}}

test matched-3.3 {one failing pair fails the run, and every pair is still reported} -body {
    rows limits.spice "cout_p/cout_n cin_p/cin_n"
} -result {1 {{cout_p/cout_n 101.010 98.990 +2.02 10.000 10.000 +0.00} {FAIL cout_p/cout_n: capacitance 101.010 and 98.990 fF differ by 2.020 fF, more than the limit of 2.000 fF} {cin_p/cin_n 100.990 99.010 +1.98 10.000 10.000 +0.00}}}

# Nets it cannot report
test matched-4.1 {a missing net fails its pair} -body {
    rows limits.spice "cin_p/nonet cin_p/cin_n"
} -result {1 {{FAIL cin_p/nonet: no net nonet in subcircuit limits} {cin_p/cin_n 100.990 99.010 +1.98 10.000 10.000 +0.00}}}

test matched-4.2 {a net with no capacitor fails its pair, as does its partner with no device} -body {
    rows limits.spice bare_p/bare_n
} -result {1 {{FAIL bare_p/bare_n: no device terminal on net bare_p} {FAIL bare_p/bare_n: no capacitor on net bare_n}}}

test matched-4.3 {a net with no device terminal fails its pair} -body {
    rows limits.spice lone_p/lone_n
} -result {1 {{FAIL lone_p/lone_n: no device terminal on net lone_p}}}

test matched-4.4 {a net whose node is cut from its device fails its pair} -body {
    rows limits.spice split_p/split_n
} -result {1 {{FAIL split_p/split_n: node split_n of net split_n reaches no device terminal through its wires}}}

test matched-4.5 {a net with no node of its own name fails its pair} -body {
    rows limits.spice gone_p/gone_n
} -result {1 {{FAIL gone_p/gone_n: net gone_p has no node of its own name}}}

test matched-4.6 {both nets of a pair are reported} -body {
    rows limits.spice lone_p/split_n
} -result {1 {{FAIL lone_p/split_n: no device terminal on net lone_p} {FAIL lone_p/split_n: node split_n of net split_n reaches no device terminal through its wires}}}

# Netlists and arguments it refuses: exit 1 and one line, no figure
set refused {
    garbled.spice iinp/iinn {a capacitor line with one node}
        {matched_nets: line 6 of CASES/garbled.spice is not a two-terminal element with a value: 'Cw1 iinn__1 5f'}
    bad_value.spice iinp/iinn {a capacitor value with an unknown scale}
        {matched_nets: capacitor Cw1 on line 6 of CASES/bad_value.spice has no value we can read: '5q'}
    bad_resistor.spice iinp/iinn {a resistor value with an unknown scale}
        {matched_nets: resistor Rw1 on line 4 of CASES/bad_resistor.spice has no value we can read: '10q'}
    stray.spice iinp/iinn {a line with no element name}
        {matched_nets: line 5 of CASES/stray.spice is no element we can read: 'iinn__1 vss 5f'}
    missing.spice iinp/iinn {a netlist that is not there}
        {matched_nets: no file CASES/missing.spice}
    empty.spice iinp/iinn {an empty netlist}
        {matched_nets: CASES/empty.spice is empty}
    {} iinp/iinn {a folder for a netlist}
        {matched_nets: CASES is not a file}
    open.spice iinp/iinn {a subcircuit with no .ends}
        {matched_nets: CASES/open.spice has no .ends for subcircuit open}
    flat.spice iinp/iinn {a netlist with no subcircuit}
        {matched_nets: CASES/flat.spice holds no .subckt}
    two.spice da/db {two subcircuits, neither named as the file}
        {matched_nets: CASES/two.spice holds 2 subcircuits and none is named two}
    c_only.spice iinp/iinn {capacitance only}
        {matched_nets: subcircuit c_only of CASES/c_only.spice holds no resistor, so it was not extracted with wire resistance}
    cccs.spice {} {an empty pair list}
        {matched_nets: no pairs of nets to compare}
    cccs.spice iinp {a net with no partner}
        {matched_nets: 'iinp' is not a pair of two nets written p/n}
    cccs.spice iinp/iinp {a net paired with itself}
        {matched_nets: 'iinp/iinp' is not a pair of two nets written p/n}
}
set number 7
foreach {netlist pairs title message} $refused {
    test matched-4.$number "$title fails" -body {
        report [file join $cases $netlist] $pairs
    } -result [list 1 $message]
    incr number
}

test matched-4.$number {no arguments fail} -body {
    execute tclsh $script 2>@1
} -result {1 {matched_nets: give the netlist and, if not the block's, the pairs as one argument (p/n p/n ...)}}

# cccs_sf, whose two halves are the pairs da/db, ga/gb and sa/sb
set sf_pairs "da/db ga/gb sa/sb"

# Magic's reduced network of this cell gives resistor sums that differ by 45 to
# 107 % between the halves, while the series resistance of each pair agrees.
test matched-5.1 {cccs_sf extracted with wire resistance gives its figures} -body {
    rows [file join $here fixtures cccs_sf.spice] $sf_pairs
} -result {0 {{da/db 56.297 56.297 +0.00 6.310 6.310 -0.00} {ga/gb 68.409 68.409 +0.00 11.981 11.981 +0.00} {sa/sb 83.964 83.964 +0.00 8.244 8.244 -0.00}}}

# Lines of the report on cccs_sf that are neither a row of one of its pairs
# nor a FAIL line on a figure of one
proc strays {output} {
    set strays {}
    foreach line [lrange [split $output \n] 3 end] {
        set fields [regexp -all -inline {\S+} $line]
        set pair [string trimright [lindex $fields [expr {[lindex $fields 0] eq "FAIL"}]] :]
        if {$pair ni $::sf_pairs} {
            lappend strays $line
        } elseif {[lindex $fields 0] eq "FAIL"} {
            if {![regexp {^FAIL \S+: (capacitance|series resistance) } $line]} {
                lappend strays $line
            }
        } elseif {[llength $fields] != 7} {
            lappend strays $line
        }
    }
    return $strays
}

test matched-5.2 {cccs_sf as extracted now gives a row for each pair and nothing else} -body {
    need [missing {signoff magic netgen} {libs.tech/magic/sky130A.magicrc}]
    foreach built {build/mag/cccs_sf.mag build/spice/cccs_sf.spice build/lef/cccs_sf.lef} {
        if {![file readable [file join $root $built]]} {
            error "cannot run without $built (make all)"
        }
    }
    set start [pwd]
    cd $root
    try {
        set folder [file join build tests matched]
        file delete -force $folder
        lassign [execute signoff extract -j 1 tests/cases/matched/sf_rc.toml cccs_sf \
            --out [file join $folder signoff] --to $folder 2>@1] code output
        set netlist [file join $root $folder cccs_sf.spice]
    } finally {
        cd $start
    }
    if {$code != 0 || ![file readable $netlist]} {
        error "signoff extract wrote no $netlist:\n$output"
    }
    lassign [report $netlist $sf_pairs] code output
    set rows [lmap line [split $output \n] {lindex [regexp -all -inline {\S+} $line] 0}]
    list [expr {$code in {0 1}}] [llength [lsearch -all -exact $rows da/db]] \
        [llength [lsearch -all -exact $rows ga/gb]] [llength [lsearch -all -exact $rows sa/sb]] [strays $output]
} -result {1 1 1 1 {}}

# The block at commit fd7b633. The series resistance of every net agrees
# within 1e-6 ohm with a dense solve of the same conductance matrix.
test matched-6.1 {the block extracted with wire resistance gives its figures} -body {
    rows [file join $here fixtures cccs.spice]
} -result [list 0 [list \
    {iinp/iinn 84.448 83.931 +0.61 18.384 18.439 -0.30} \
    {xp/xn 169.247 169.919 -0.40 9.775 9.781 -0.06} \
    {vop/von 147.793 147.910 -0.08 7.248 7.252 -0.06} \
    {sip/sin 75.028 76.530 -1.98 13.342 13.367 -0.19} \
    {sop/son 75.028 76.530 -1.98 13.342 13.367 -0.19} \
    {ncp/ncn 75.384 75.903 -0.69 19.752 19.752 +0.00} \
    {pcp/pcn 73.963 73.924 +0.05 13.513 13.540 -0.20} \
    {ioutp/ioutn 34.473 34.473 +0.00 17.622 17.622 +0.00}]]

cleanupTests
