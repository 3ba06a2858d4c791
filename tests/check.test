# Cell dict checks in plain tclsh
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path $root
package require cacimo

# Reference dicts
set fet_base {primitive fet device nfet_01v8 w 3 l 2 fingers 2 ring vss}
set mirror_base [dict get [cacimo::read_cells [file join $root cells mirror_n.tcl]] mirror_n]
set pair_base {primitive sfpair device nfet_03v3_nvt w 5 l 0.9 fingers 2 units 4
    pattern ABBA/BAAB dummies 1 ring vss}

proc fet {args} {
    dict merge $::fet_base $args
}

proc mirror {args} {
    dict merge $::mirror_base $args
}

proc pair {args} {
    dict merge $::pair_base $args
}

# Return ok when the dict passes, otherwise the error message.
proc accepts {spec} {
    if {[catch {cacimo::check_cell c $spec} message]} {
        return $message
    }
    return ok
}

# Return ok when the dict fails with one line that holds "KEY = VALUE" and,
# if given, the word that says why. Anything else is returned for the log.
proc rejects {spec key value {why ""}} {
    if {![catch {cacimo::check_cell c $spec} message]} {
        return accepted
    }
    if {[llength [split $message \n]] != 1} {
        return "not one line: $message"
    }
    if {[string first "$key = $value" $message] < 0} {
        return "no '$key = $value': $message"
    }
    if {$why ne "" && [string first $why $message] < 0} {
        return "no '$why': $message"
    }
    return ok
}

# Return ok when the dict without KEY fails with one line naming KEY as missing.
proc lacks {key {base ""}} {
    if {$base eq ""} {
        set base $::fet_base
    }
    set spec [dict remove $base $key]
    if {![catch {cacimo::check_cell c $spec} message]} {
        return accepted
    }
    if {[llength [split $message \n]] != 1 || ![regexp "\\m$key\\M.*missing" $message]} {
        return $message
    }
    return ok
}

# Reference cells
test check-1.1 {mirror_n passes with nm lengths} -body {
    set spec [cacimo::check_cell mirror_n $mirror_base]
    list [dict get $spec w_nm] [dict get $spec l_nm] [dict get $spec wout_nm] [dict get $spec rows]
} -result {3000 2000 3090 {ABBA BAAB}}
test check-1.2 {mirror_p passes} -body {
    set cells [cacimo::read_cells [file join $root cells mirror_p.tcl]]
    accepts [dict get $cells mirror_p]
} -result ok
test check-1.3 {fet passes} -body {accepts [fet]} -result ok

# Keys, primitive and device
test check-2.1 {unknown key} -body {rejects [fet colour red] colour red} -result ok
foreach key {primitive device w l fingers ring} {
    test check-2.2.$key "missing key $key" -body [list lacks $key] -result ok
}
test check-2.3 {unknown primitive} -body {rejects [fet primitive blob] primitive blob} -result ok
test check-2.4 {unknown device} -body {rejects [fet device nokit_fet] device nokit_fet} -result ok
test check-2.5 {mirror key on a fet} -body {rejects [fet units 4] units 4} -result ok

# Lengths on the grid
test check-3.1 {w off the grid} -body {rejects [fet w 3.003] w 3.003 grid} -result ok
test check-3.2 {w on the grid} -body {accepts [fet w 3.005]} -result ok
test check-3.3 {l off the grid} -body {rejects [fet l 2.003] l 2.003 grid} -result ok
test check-3.4 {l on the grid} -body {accepts [fet l 2.005]} -result ok
test check-3.5 {w not a number} -body {rejects [fet w wide] w wide} -result ok
test check-3.6 {l not a number} -body {rejects [fet l 2um] l 2um} -result ok
test check-3.7 {negative w} -body {rejects [fet w -3] w -3} -result ok
test check-3.8 {negative l} -body {rejects [fet l -2] l -2} -result ok
test check-3.9 {zero l} -body {rejects [fet l 0] l 0} -result ok
test check-3.10 {w NaN} -body {rejects [fet w NaN] w NaN} -result ok
test check-3.11 {l Inf} -body {rejects [fet l Inf] l Inf} -result ok

# Model L range
test check-4.1 {pfet_01v8_lvt l below range} -body {
    rejects [fet device pfet_01v8_lvt l 0.345] l 0.345 range
} -result ok
test check-4.2 {pfet_01v8_lvt l at bottom} -body {accepts [fet device pfet_01v8_lvt l 0.35]} -result ok
test check-4.3 {nfet_03v3_nvt l below range} -body {
    rejects [fet device nfet_03v3_nvt l 0.495] l 0.495 range
} -result ok
test check-4.4 {nfet_03v3_nvt l at bottom} -body {accepts [fet device nfet_03v3_nvt l 0.5]} -result ok
test check-4.5 {nfet_03v3_nvt l above range} -body {
    rejects [fet device nfet_03v3_nvt l 0.91] l 0.91 range
} -result ok
test check-4.6 {nfet_03v3_nvt l at top of grid} -body {accepts [fet device nfet_03v3_nvt l 0.905]} -result ok
test check-4.7 {nfet_03v3_nvt model top is off the grid} -body {
    rejects [fet device nfet_03v3_nvt l 0.908] l 0.908 grid
} -result ok
test check-4.8 {nfet_01v8 l below range} -body {rejects [fet l 0.145] l 0.145 range} -result ok
test check-4.9 {nfet_01v8 l at bottom} -body {accepts [fet l 0.15]} -result ok
test check-4.10 {nfet_01v8 l above range} -body {rejects [fet l 20.005] l 20.005 range} -result ok
test check-4.11 {nfet_01v8 l at top} -body {accepts [fet l 20]} -result ok
test check-4.12 {nfet_01v8_lvt l below range} -body {
    rejects [fet device nfet_01v8_lvt l 0.145] l 0.145 range
} -result ok
test check-4.13 {nfet_01v8_lvt l at bottom} -body {accepts [fet device nfet_01v8_lvt l 0.15]} -result ok

# W range
test check-5.1 {w below range} -body {rejects [fet w 0.415] w 0.415 range} -result ok
test check-5.2 {w at bottom} -body {accepts [fet w 0.42]} -result ok
test check-5.3 {w above range} -body {rejects [fet w 100.005] w 100.005 range} -result ok
test check-5.4 {w at top} -body {accepts [fet w 100]} -result ok

# Mirror widths and ratio
test check-6.1 {mirror w with half off the grid} -body {rejects [mirror w 3.005] w 3.005 half} -result ok
test check-6.2 {mirror w with half on the grid} -body {accepts [mirror w 3.01 ratio 1]} -result ok
test check-6.3 {ratio below 1} -body {rejects [mirror ratio 0.995] ratio 0.995 below} -result ok
test check-6.4 {ratio of 1} -body {accepts [mirror ratio 1.0]} -result ok
test check-6.5 {ratio gives output half off the grid} -body {
    rejects [mirror w 3 ratio 1.031] ratio 1.031 half
} -result ok
test check-6.6 {ratio gives output half on the grid} -body {accepts [mirror w 3 ratio 1.03]} -result ok
test check-6.7 {ratio not a number} -body {rejects [mirror ratio wide] ratio wide number} -result ok
test check-6.8 {ratio NaN} -body {rejects [mirror ratio NaN] ratio NaN} -result ok
test check-6.9 {ratio Inf} -body {rejects [mirror ratio Inf] ratio Inf} -result ok
test check-6.10 {output width above range} -body {
    rejects [mirror w 50 ratio 2.01] ratio 2.01 range
} -result ok
test check-6.11 {output width at top} -body {accepts [mirror w 50 ratio 2]} -result ok

# Pattern against units
test check-7.1 {pattern has more units than asked} -body {
    rejects [mirror units 3] pattern ABBA/BAAB "not 3"
} -result ok
test check-7.2 {pattern counts do not match} -body {
    rejects [mirror pattern ABBA/BAAA] pattern ABBA/BAAA "units of"
} -result ok
test check-7.3 {pattern with letter C} -body {
    rejects [mirror pattern ABCA/BAAB] pattern ABCA/BAAB 'C'
} -result ok
test check-7.4 {pattern with letter D} -body {
    rejects [mirror pattern ABBA/BADB] pattern ABBA/BADB 'D'
} -result ok
test check-7.5 {pattern rows of unequal length} -body {
    rejects [mirror pattern ABBA/BAA] pattern ABBA/BAA unequal
} -result ok
test check-7.6 {empty pattern} -body {rejects [mirror pattern {}] pattern {} "units of"} -result ok

# Common centroid
test check-8.1 {ABBA/BAAB} -body {accepts [mirror pattern ABBA/BAAB]} -result ok
test check-8.2 {BAAB/ABBA} -body {accepts [mirror pattern BAAB/ABBA]} -result ok
test check-8.3 {AABB/BBAA} -body {accepts [mirror pattern AABB/BBAA]} -result ok
test check-8.4 {BBAA/AABB} -body {accepts [mirror pattern BBAA/AABB]} -result ok
test check-8.5 {AABB/AABB off centroid} -body {
    rejects [mirror pattern AABB/AABB] pattern AABB/AABB centroid
} -result ok
test check-8.6 {BBAA/BBAA off centroid} -body {
    rejects [mirror pattern BBAA/BBAA] pattern BBAA/BBAA centroid
} -result ok
test check-8.7 {ABAB/ABAB off centroid in x} -body {
    rejects [mirror pattern ABAB/ABAB] pattern ABAB/ABAB centroid
} -result ok
test check-8.8 {AB/BA with two units} -body {accepts [mirror units 2 pattern AB/BA]} -result ok
test check-8.9 {AA/BB off centroid in y} -body {
    rejects [mirror units 2 pattern AA/BB] pattern AA/BB centroid
} -result ok

# Counts
test check-9.1 {fingers 0} -body {rejects [fet fingers 0] fingers 0} -result ok
test check-9.2 {fingers 1} -body {accepts [fet fingers 1]} -result ok
test check-9.3 {fingers 65} -body {rejects [fet fingers 65] fingers 65} -result ok
test check-9.4 {fingers 64} -body {accepts [fet fingers 64]} -result ok
test check-9.5 {fingers not whole} -body {rejects [fet fingers 1.5] fingers 1.5} -result ok
test check-9.6 {units 0} -body {rejects [mirror units 0] units 0} -result ok
test check-9.7 {units 1 passes its count} -body {
    rejects [mirror units 1 pattern AB] pattern AB centroid
} -result ok
test check-9.8 {units not whole} -body {rejects [mirror units two] units two} -result ok
test check-9.9 {dummies 0} -body {rejects [mirror dummies 0] dummies 0} -result ok
test check-9.10 {dummies 1} -body {accepts [mirror dummies 1]} -result ok
test check-9.11 {dummies 5} -body {rejects [mirror dummies 5] dummies 5} -result ok
test check-9.12 {dummies 4} -body {accepts [mirror dummies 4]} -result ok
test check-9.13 {dummies not whole} -body {rejects [mirror dummies 2.0] dummies 2.0} -result ok

# Ring net
test check-10.1 {ring with a bang} -body {rejects [fet ring VSS!] ring VSS!} -result ok
test check-10.2 {ring starting with a digit} -body {rejects [fet ring 1vss] ring 1vss} -result ok
test check-10.3 {ring in capitals} -body {rejects [fet ring VSS] ring VSS} -result ok
test check-10.4 {ring net name} -body {accepts [fet ring vss_1]} -result ok

# Follower pairs
test check-11.1 {pair passes with its rows} -body {
    set spec [cacimo::check_cell c $pair_base]
    list [dict get $spec w_nm] [dict get $spec l_nm] [dict get $spec rows]
} -result {5000 900 {ABBA BAAB}}
test check-11.2 {cccs_sf and cccs_psrc pass} -body {
    set cells [cacimo::read_cells [file join $root cells cccs.tcl]]
    list [accepts [dict get $cells cccs_sf]] [accepts [dict get $cells cccs_psrc]]
} -result {ok ok}
test check-11.3 {ratio is no key of a pair} -body {rejects [pair ratio 1] ratio 1 "not a key"} -result ok
foreach key {units pattern dummies} {
    test check-11.4.$key "pair without $key" -body {
        set message [accepts [dict remove $pair_base $key]]
        regexp "^c: key $key is missing$" $message
    } -result 1
}
test check-11.5 {pair on a device the kit does not have} -body {
    rejects [pair device nokit] device nokit "not a known device"
} -result ok
test check-11.6 {pair w with half off the grid} -body {rejects [pair w 5.005] w 5.005 half} -result ok
test check-11.7 {pair w with half on the grid} -body {accepts [pair w 5.01]} -result ok
test check-11.8 {pair with more A than B} -body {
    rejects [pair units 4 pattern ABBA/BAAA] pattern ABBA/BAAA "5 units of A, not 4"
} -result ok
test check-11.9 {pair with more B than A} -body {
    rejects [pair units 4 pattern ABBA/BBAB] pattern ABBA/BBAB "3 units of A, not 4"
} -result ok
test check-11.10 {pair whose rows differ in length} -body {
    rejects [pair units 4 pattern ABBA/BAA] pattern ABBA/BAA unequal
} -result ok
test check-11.11 {pair with a longer second row} -body {
    rejects [pair units 4 pattern ABB/BAAB] pattern ABB/BAAB unequal
} -result ok
test check-11.12 {pair off its centroid} -body {
    rejects [pair units 4 pattern ABAB/ABAB] pattern ABAB/ABAB centroid
} -result ok
test check-11.13 {two units of a device side by side} -body {accepts [pair units 4 pattern AABB/BBAA]} -result ok
test check-11.14 {three units of A side by side} -body {
    rejects [pair units 6 pattern AAABBB/BBBAAA] pattern AAABBB/BBBAAA "3 units of A side by side"
} -result ok
test check-11.15 {three units of B side by side} -body {
    rejects [pair units 6 pattern BBBAAA/AAABBB] pattern BBBAAA/AAABBB "3 units of B side by side"
} -result ok
test check-11.16 {three units of B side by side in the second row only} -body {
    rejects [pair units 6 pattern ABABAB/ABBBAA] pattern ABABAB/ABBBAA "3 units of B side by side"
} -result ok
test check-11.17 {four units side by side are counted} -body {
    rejects [pair units 8 pattern AAAABBBB/BBBBAAAA] pattern AAAABBBB/BBBBAAAA "4 units of A side by side"
} -result ok
test check-11.18 {pair units 0} -body {rejects [pair units 0] units 0} -result ok
test check-11.21 {pair units not whole} -body {rejects [pair units four] units four} -result ok
test check-11.22 {pair pattern with a dummy letter} -body {
    rejects [pair pattern ABBD/BAAB] pattern ABBD/BAAB 'D'
} -result ok
test check-11.23 {pair with an empty pattern} -body {rejects [pair pattern {}] pattern {} "units of"} -result ok
test check-11.19 {pair dummies 0} -body {rejects [pair dummies 0] dummies 0} -result ok
test check-11.20 {pair dummies 5} -body {rejects [pair dummies 5] dummies 5} -result ok

# Single devices
test check-12.1 {the fets of cells/cccs.tcl pass} -body {
    set verdicts {}
    dict for {name spec} [cacimo::read_cells [file join $root cells cccs.tcl]] {
        if {[dict get $spec primitive] eq "fet"} {
            lappend verdicts $name [accepts $spec]
        }
    }
    lsort -stride 2 $verdicts
} -result {cccs_ncas ok cccs_ncb ok cccs_nmul ok cccs_nref ok cccs_nsg ok cccs_pbias ok cccs_pcas ok cccs_pcb ok cccs_sgf ok cccs_sgs ok}

# Resistor pairs and single resistors
set respair_base {primitive respair device res_high_po w 1.41 l 9.65 units 2 dummies 1 ring vss}

proc respair {args} {
    dict merge $::respair_base $args
}

proc res {args} {
    dict merge [dict remove $::respair_base dummies] {primitive res} $args
}

test check-21.1 {respair passes with nm lengths} -body {
    set spec [cacimo::check_cell c [respair]]
    list [dict get $spec w_nm] [dict get $spec l_nm]
} -result {1410 9650}
test check-21.2 {res passes} -body {accepts [res]} -result ok
test check-21.3 {the resistors of cells/cccs.tcl pass} -body {
    set verdicts {}
    dict for {name spec} [cacimo::read_cells [file join $root cells cccs.tcl]] {
        if {[dict get $spec primitive] in {respair res}} {
            lappend verdicts $name [accepts $spec]
        }
    }
    lsort -stride 2 $verdicts
} -result {cccs_rbody ok cccs_rdeg ok cccs_rdeg1 ok cccs_rin ok}
foreach key {primitive device w l units dummies ring} {
    test check-21.4.$key "respair without $key" -body [list lacks $key $respair_base] -result ok
}
test check-21.5 {device that the kit does not have} -body {
    rejects [respair device nokit] device nokit "not a known resistor"
} -result ok
test check-21.6 {transistor as a resistor} -body {
    rejects [res device nfet_01v8] device nfet_01v8 "not a known resistor"
} -result ok
test check-21.7 {resistor as a transistor} -body {
    rejects [fet device res_high_po] device res_high_po "not a known device"
} -result ok
test check-21.8 {fingers on a respair} -body {rejects [respair fingers 2] fingers 2 "not a key"} -result ok
test check-21.9 {dummies on a res} -body {rejects [res dummies 1] dummies 1 "not a key"} -result ok

# The kit's widths only
foreach w {0.35 0.69 1.41 2.85 5.73} {
    test check-22.1.$w "w $w" -body [list accepts [respair w $w]] -result ok
}
foreach w {0.345 1.405 1.415 5.735 1} {
    test check-22.2.$w "w $w" -body [list rejects [respair w $w] w $w "not a width"] -result ok
}
test check-22.3 {w off the grid} -body {rejects [respair w 1.412] w 1.412 grid} -result ok

# Length from the kit's shortest, on the grid
test check-22.4 {l below the shortest} -body {rejects [respair l 0.495] l 0.495 shortest} -result ok
test check-22.5 {l at the shortest} -body {accepts [respair l 0.5]} -result ok
test check-22.6 {l off the grid} -body {rejects [respair l 9.652] l 9.652 grid} -result ok
test check-22.7 {l on the grid} -body {accepts [res l 9.655]} -result ok
test check-22.8 {l not a number} -body {rejects [res l long] l long} -result ok
test check-22.9 {l Inf} -body {rejects [respair l Inf] l Inf} -result ok

# Bars per resistor
test check-23.1 {respair of one bar} -body {rejects [respair units 1] units 1 even} -result ok
test check-23.2 {respair of three bars} -body {rejects [respair units 3] units 3 even} -result ok
test check-23.3 {respair of four bars} -body {accepts [respair units 4]} -result ok
test check-23.4 {respair of 64 bars} -body {accepts [respair units 64]} -result ok
test check-23.5 {respair of 66 bars} -body {rejects [respair units 66] units 66 "whole number"} -result ok
test check-23.6 {respair of no bars} -body {rejects [respair units 0] units 0 "whole number"} -result ok
test check-23.7 {res of one bar} -body {accepts [res units 1]} -result ok
test check-23.8 {res of three bars} -body {accepts [res units 3]} -result ok
test check-23.9 {res of 65 bars} -body {rejects [res units 65] units 65 "whole number"} -result ok
test check-23.10 {units not whole} -body {rejects [res units 2.0] units 2.0} -result ok

# Dummies and ring
test check-23.11 {respair dummies 0} -body {rejects [respair dummies 0] dummies 0} -result ok
test check-23.12 {respair dummies 4} -body {accepts [respair dummies 4]} -result ok
test check-23.13 {respair dummies 5} -body {rejects [respair dummies 5] dummies 5} -result ok
test check-23.14 {res ring in capitals} -body {rejects [res ring VSS] ring VSS} -result ok
test check-23.15 {respair ring net name} -body {accepts [respair ring vss_1]} -result ok

# MOSFET resistors
set rmos_base {primitive rmos_array device nfet_01v8_lvt w 4.35 l 2 fingers 1 units 2 series 1
    dummies 1 ring body}

proc rmos {args} {
    dict merge $::rmos_base $args
}

test check-31.1 {rmos_array passes with nm lengths} -body {
    set spec [cacimo::check_cell c [rmos]]
    list [dict get $spec w_nm] [dict get $spec l_nm]
} -result {4350 2000}
test check-31.2 {cccs_rmos passes} -body {
    accepts [dict get [cacimo::read_cells [file join $root cells cccs.tcl]] cccs_rmos]
} -result ok
foreach key {primitive device w l fingers units series dummies ring} {
    test check-31.3.$key "rmos_array without $key" -body [list lacks $key $rmos_base] -result ok
}
test check-31.4 {pattern is no key of rmos_array} -body {rejects [rmos pattern A/B] pattern A/B "not a key"} -result ok
test check-31.5 {device the kit does not have} -body {
    rejects [rmos device nokit] device nokit "not a known device"
} -result ok
test check-31.6 {nfet_01v8 passes} -body {accepts [rmos device nfet_01v8]} -result ok
test check-31.7 {pfet in a p-well} -body {
    rejects [rmos device pfet_01v8_lvt l 2] device pfet_01v8_lvt "not a 1.8 V nfet"
} -result ok
test check-31.8 {3.3 V nfet} -body {
    rejects [rmos device nfet_03v3_nvt l 0.6] device nfet_03v3_nvt "not a 1.8 V nfet"
} -result ok
test check-31.9 {resistor as a MOSFET resistor} -body {
    rejects [rmos device res_high_po] device res_high_po "not a known device"
} -result ok
test check-31.10 {w with half off the grid} -body {rejects [rmos w 4.355] w 4.355 half} -result ok
test check-31.11 {w with half on the grid} -body {accepts [rmos w 4.36]} -result ok
test check-31.12 {l below range} -body {rejects [rmos l 0.145] l 0.145 range} -result ok
test check-31.13 {l off the grid} -body {rejects [rmos l 2.003] l 2.003 grid} -result ok

# Units, face each way in equal numbers
test check-32.1 {units 0} -body {rejects [rmos units 0] units 0 "whole number"} -result ok
test check-32.2 {units 1} -body {rejects [rmos units 1] units 1 odd} -result ok
test check-32.3 {units 3} -body {rejects [rmos units 3] units 3 odd} -result ok
test check-32.4 {units 4} -body {accepts [rmos units 4]} -result ok
test check-32.5 {units 64} -body {accepts [rmos units 64]} -result ok
test check-32.6 {units 66} -body {rejects [rmos units 66] units 66 "whole number"} -result ok
test check-32.7 {units not whole} -body {rejects [rmos units 2.0] units 2.0} -result ok

# Series, parallel only
test check-33.1 {series 0} -body {rejects [rmos series 0] series 0 "whole number"} -result ok
test check-33.2 {series 2} -body {rejects [rmos series 2 units 4] series 2 parallel} -result ok
test check-33.3 {series not a number} -body {rejects [rmos series one] series one} -result ok
test check-33.4 {series 65} -body {rejects [rmos series 65] series 65 "whole number"} -result ok

# Dummies, fingers and ring
test check-34.1 {dummies 0} -body {rejects [rmos dummies 0] dummies 0} -result ok
test check-34.2 {dummies 4} -body {accepts [rmos dummies 4]} -result ok
test check-34.3 {dummies 5} -body {rejects [rmos dummies 5] dummies 5} -result ok
test check-34.4 {fingers 0} -body {rejects [rmos fingers 0] fingers 0} -result ok
test check-34.5 {fingers 2} -body {accepts [rmos fingers 2]} -result ok
foreach net {a b g vdd} {
    test check-34.6.$net "ring on $net" -body [list rejects [rmos ring $net] ring $net "already a net"] -result ok
}
test check-34.7 {ring in capitals} -body {rejects [rmos ring BODY] ring BODY} -result ok
test check-34.8 {ring on vss} -body {accepts [rmos ring vss]} -result ok

# Reading dict files
proc read_error {name} {
    set path [file join $::here cases $name]
    if {![catch {cacimo::read_cells $path} message]} {
        return accepted
    }
    if {[llength [split $message \n]] != 1 || [string first $path $message] < 0} {
        return $message
    }
    return ok
}

test read-1.1 {mirror_n file} -body {
    dict keys [cacimo::read_cells [file join $root cells mirror_n.tcl]]
} -result mirror_n
test read-1.2 {missing file} -body {read_error missing.tcl} -result ok
test read-1.3 {unbalanced brace} -body {read_error unbalanced.tcl} -result ok
test read-1.4 {odd-length cell list} -body {read_error odd_list.tcl} -result ok
test read-1.5 {no cells} -body {read_error no_cells.tcl} -result ok
test read-1.6 {bad ratio file reads} -body {
    dict get [cacimo::read_cells [file join $here cases bad_ratio.tcl]] bad_ratio ratio
} -result 0.99

cleanupTests
