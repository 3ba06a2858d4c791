#!/usr/bin/env tclsh
# Hand sizing of the cccs from its budgets: writes cells/cccs.tcl and prints the predicted gain at tt.
#   tclsh sizing/size.tcl [OUTPUT]

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set output [expr {$argc > 0 ? [lindex $argv 0] : [file join $root cells cccs.tcl]}]

# Device parameters from sizing/params.tcl
set params_file [file join $here params.txt]
if {![file readable $params_file]} {
    puts stderr "size: $params_file is missing; run tclsh sizing/params.tcl"
    exit 1
}
source $params_file
if {![info exists bias] || [catch {dict get $bias ib}] || [catch {dict get $bias vcm}]} {
    puts stderr "size: $params_file has no bias points (ib, vcm)"
    exit 1
}
foreach corner {tt ss ff} {
    if {![info exists params($corner)] || [catch {dict size $params($corner)}]} {
        puts stderr "size: $params_file has no dict for $corner"
        exit 1
    }
}
proc p {corner name} {
    global params
    if {![dict exists $params($corner) $name]} {
        puts stderr "size: sizing/params.txt has no $name at $corner"
        exit 1
    }
    set value [dict get $params($corner) $name]
    if {![string is double -strict $value]} {
        puts stderr "size: $name at $corner is not a number: $value"
        exit 1
    }
    return $value
}

# Budgets
set gain_high 2.5
set gain_low 2.1
set reach 2.75          ;# gain at vctrl = vdd at ss, 10 % over the top of the range
set peak 5e-6           ;# per input at 10 uA peak differential
set vdd_ss 1.4
set vdd_tt 1.5
set rin 5000.0          ;# from the THD study of Rmos
set vdeg 0.3            ;# drop across each source's degeneration
set loading 0.025       ;# body-tie pair current against Rmos current, at most
set vcm [dict get $bias vcm] ;# buffer output level at tt (level study), where the parameters were taken

# Offset budget, sigma of the differential output current. A 40-sample
# 3 sigma can read 18 % high, so 0.85 uA just keeps the row's 3 uA in reach.
set sigma_total 0.85e-6
set sigma_follower 0.5e-6

source [file join $here mismatch.tcl]
set avt $mismatch_avt

# Round up to a step
proc up {value step} {
    expr {$step * ceil($value / $step - 1e-9)}
}
proc grid {value} {
    format %.3f [expr {0.005 * round($value / 0.005)}]
}

# Branch current: three times the peak M2 signal current, in whole reference currents
set ibias 10e-6
set signal_peak [expr {$gain_high * $peak}]
set ib [up [expr {3 * $signal_peak}] $ibias]
if {abs($ib - [dict get $bias ib]) > 1e-9} {
    puts stderr "size: the parameters were taken at [expr {[dict get $bias ib] * 1e6}] uA, the budget asks for [expr {$ib * 1e6}] uA; rerun sizing/params.tcl with that current"
    exit 1
}

# Input resistors and their worst low value. Each resistor of a pair is two
# bars in series, the fewest that put A and B on a common centroid, and every
# bar adds its two heads.
set rh_sheet [p tt rh_sheet]
set rh_end [p tt rh_end]
set rin_w 1.41
set rh_units 2
set rin_l [grid [expr {($rin / $rh_units - $rh_end) * $rin_w / $rh_sheet}]]
set rin_low [expr {$rin * [p ss rh_sheet] / $rh_sheet}]

# Follower M1: its threshold error acts as an input current dV / Rin
set l1 0.9
set w1_finger 5
set fingers1 2
set sigma_v1 [expr {$sigma_follower * $rin_low / (sqrt(2) * $gain_high)}]
set area1 [expr {([dict get $avt nfet_03v3_nvt] / $sigma_v1) ** 2}]
set units1 [expr {int([up [expr {$area1 / $l1 / ($w1_finger * $fingers1)}] 2])}]
set w1 [expr {$units1 * $w1_finger * $fingers1}]

# M2 and M3: 19.2/2 um. The level study (X and condition 1) allows 24/2, but
# the static HD3 passes through a null between the Rmos term and M3's tracking
# error, and near it the transient at 2.4 MHz reads worse than the static fit,
# because node X's capacitance draws the third harmonic of X's swing (doc/thd.md).
# A lower W/L moves the null out of the range at tt and ss and lowers that
# capacitance. Their offset term is checked.
set w2 2.4
if {[catch {dict get $bias m_finger} m_finger] || abs($m_finger - $w2) > 1e-9} {
    puts stderr "size: the parameters were not taken on fingers of $w2 um; rerun sizing/params.tcl with m_finger $w2"
    exit 1
}
set l2 2
set fingers2 2
set units2 4
set area2 [expr {$w2 * $fingers2 * $units2 * $l2}]
set gm2_max [expr {max([p tt m_gm], [p ss m_gm], [p ff m_gm])}]
set sigma_m23 [expr {2 * $gm2_max * [dict get $avt nfet_01v8] / sqrt($area2)}]

# Width compensation: M3 must carry what the output source delivers. M3's
# drain sits under the cascode, about 0.2 V below M2's, so it carries less
# current for its width (m_ratio). The output source's drain sits under the
# PMOS cascode, near its saturation edge, so it delivers less than the
# follower's source (p_ratio). M3 is widened by m_ratio / p_ratio.
# The output finger is rounded to 10 nm, so that it centres on the 5 nm grid,
# and the ratio is written with enough digits to give that finger back
set ratio [format %.12g [expr {round($w2 * [p tt m_ratio] / [p tt p_ratio] * 100) / 100.0 / $w2}]]

# Sources: what is left of the budget goes to the four degenerated sources
set sigma_sources [expr {sqrt($sigma_total ** 2 - $sigma_follower ** 2 - $sigma_m23 ** 2)}]
set gm1_min [expr {min([p tt f_gm], [p ss f_gm], [p ff f_gm])}]
set through_m1 [expr {$gain_high / ($gm1_min * $rin_low)}]
set sigma_i [expr {$sigma_sources / (sqrt(2) * sqrt((1 + $through_m1) ** 2 + 1))}]
set veff_min [expr {min([p tt p_veff], [p ss p_veff], [p ff p_veff])}]

# The degeneration's own mismatch (body and two heads of each bar, kit
# coefficients) comes off first; the threshold term gets what is left
set rdeg [expr {$vdeg / $ib}]
set rdeg_l [grid [expr {($rdeg / $rh_units - $rh_end) * $rin_w / $rh_sheet}]]
set sigma_rdeg [expr {[resistor_sigma $rin_w $rdeg_l $rdeg $rh_end $rh_units] / $rdeg * $ib * $vdeg / ($vdeg + $veff_min)}]
if {$sigma_rdeg >= $sigma_i} {
    puts stderr "size: the degeneration's mismatch alone ([format %.3f [expr {$sigma_rdeg * 1e6}]] uA) is over the source budget"
    exit 1
}
set sigma_i [expr {sqrt($sigma_i ** 2 - $sigma_rdeg ** 2)}]
set sigma_vp [expr {$sigma_i / $ib * ($vdeg + $veff_min)}]
set areap [expr {([dict get $avt pfet_01v8_lvt] / $sigma_vp) ** 2}]
set wp_finger 5
set fingersp 2
set unitsp [expr {int([up [expr {$areap / ($wp_finger * $fingersp)}] 2])}]
set wp [expr {$unitsp * $wp_finger * $fingersp}]

# Follower gain: body effect, and M1's drain moving with X, which swings by the
# Rmos current over gm2 (M1's own gain is only about 15 at L = 0.9 um)
proc follower_gain {corner g} {
    set gm1 [p $corner f_gm]
    expr {$gm1 / ($gm1 * (1 + [p $corner f_eta]) + [p $corner f_gds] * (1 + 2 * $g / [p $corner m_gm]))}
}

# Mirror gain: M3 runs close to its Vdsat under the cascode, so its gm falls short of M2's
proc mirror_gain {corner} {
    global ratio
    expr {$ratio * [p $corner m_track]}
}

# Rmos conductance for a gain A: solves A = 2 k a(G) Rin G for G
proc conductance {corner gain rin} {
    set gm1 [p $corner f_gm]
    set k [mirror_gain $corner]
    expr {$gain * ($gm1 * (1 + [p $corner f_eta]) + [p $corner f_gds])
        / (2 * $k * $rin * $gm1 - 2 * $gain * [p $corner f_gds] / [p $corner m_gm])}
}

# Rmos: reach at ss with vctrl = vdd, body tied, so Vth does not move with the level
set lr 2
set g_reach [conductance ss $reach $rin_low]
set vov_ss [expr {$vdd_ss - $vcm - [p ss rmos_vth]}]
set wr_total [expr {$g_reach / ([p ss rmos_kp] * $vov_ss) * $lr}]
set units_r 2
set wr [format %.2f [expr {ceil($wr_total / $units_r * 100) / 100.0}]]

# Body-tie pair: at ff and gain 2.1 the Rmos conductance is least
set rin_high [expr {$rin * [p ff rh_sheet] / $rh_sheet}]
set g_low [conductance ff $gain_low $rin_high]
set rbody [expr {1 / (2 * $loading * $g_low)}]
set rb_w 0.69
set rbody_units 4
set rbody_l [grid [expr {($rbody / $rbody_units - [p tt rb_end]) * $rb_w / [p tt rb_sheet]}]]

# Predicted gain at tt: A = 2 k a Rin G with the mirror's tracking and the body pair
set rin_tt [expr {$rh_units * ($rh_sheet * $rin_l / $rin_w + $rh_end)}]
set rbody_tt [expr {$rbody_units * ([p tt rb_sheet] * $rbody_l / $rb_w + [p tt rb_end])}]
proc predict {vctrl} {
    global rin_tt wr units_r lr vcm rbody_tt
    set g [expr {[p tt rmos_kp] * $wr * $units_r / $lr * ($vctrl - $vcm - [p tt rmos_vth]) + 1 / (2 * $rbody_tt)}]
    expr {2 * [mirror_gain tt] * [follower_gain tt $g] * $rin_tt * $g}
}

# Pattern of two rows, A and B on a common centroid
proc pattern {units} {
    set row [string range [string repeat ABBA [expr {$units / 4 + 1}]] 0 [expr {$units - 1}]]
    return $row/[string map {A B B A} $row]
}

set cells [list \
    cccs_sf "follower pair M1, native, from the offset budget" \
        [list primitive sfpair device nfet_03v3_nvt w $w1_finger l $l1 fingers $fingers1 units $units1 \
            pattern [pattern $units1] dummies 1 ring vss] \
    cccs_m23 "M2 and M3 of one half, M3 widened for its lower drain, less the output source's shortfall" \
        [list primitive mirror device nfet_01v8 w $w2 l $l2 fingers $fingers2 units $units2 ratio $ratio \
            pattern [pattern $units2] dummies 1 ring vss] \
    cccs_psrc "a pair of sources, the two followers' or the two outputs', from the offset budget" \
        [list primitive sfpair device pfet_01v8_lvt w $wp_finger l 1 fingers $fingersp units $unitsp \
            pattern [pattern $unitsp] dummies 1 ring vdd] \
    cccs_pbias "single degenerated sources and the reference diode, as the pair" \
        [list primitive fet device pfet_01v8_lvt w $wp_finger l 1 fingers [expr {$fingersp * $unitsp}] ring vdd] \
    cccs_rdeg "degeneration of a pair of sources, [format %.0f [expr {$vdeg * 1000}]] mV" \
        [list primitive respair device res_high_po w $rin_w l $rdeg_l units $rh_units dummies 1 ring vss] \
    cccs_rdeg1 "degeneration of a single source" \
        [list primitive res device res_high_po w $rin_w l $rdeg_l units $rh_units ring vss] \
    cccs_rin "input resistors" \
        [list primitive respair device res_high_po w $rin_w l $rin_l units $rh_units dummies 1 ring vss] \
    cccs_rmos "MOSFET resistor, body tied to its own p-well" \
        [list primitive rmos_array device nfet_01v8_lvt w $wr l $lr fingers 1 units $units_r series 1 dummies 1 ring body] \
    cccs_rbody "body-tie pair from the buffer outputs to the Rmos p-well" \
        [list primitive respair device res_high_po w $rb_w l $rbody_l units $rbody_units dummies 1 ring vss] \
    cccs_ncas "NMOS output cascode" \
        [list primitive fet device nfet_01v8 w 3 l 1 fingers 16 ring vss] \
    cccs_pcas "PMOS output cascode" \
        [list primitive fet device pfet_01v8_lvt w 3 l 1 fingers 16 ring vdd] \
    cccs_nref "ibias diode" \
        [list primitive fet device nfet_01v8 w 3 l 2 fingers 1 ring vss] \
    cccs_nmul "mirror of ibias to the branch current" \
        [list primitive fet device nfet_01v8 w 3 l 2 fingers [expr {int(round($ib / $ibias))}] ring vss] \
    cccs_nsg "signal-ground reference diode, folded to 4.8 um fingers, in the model bin of 3 um, to fit a bias row" \
        [list primitive fet device nfet_01v8 w 4.8 l 2 fingers 30 ring vss] \
    cccs_ncb "NMOS cascode bias diode" \
        [list primitive fet device nfet_01v8 w 3 l 2 fingers 2 ring vss] \
    cccs_pcb "PMOS cascode bias diode" \
        [list primitive fet device pfet_01v8_lvt w 3 l 1 fingers 2 ring vdd] \
    cccs_sgf "signal-ground follower" \
        [list primitive fet device nfet_03v3_nvt w 5 l 0.6 fingers 6 ring vss] \
    cccs_sgs "signal-ground shunt device" \
        [list primitive fet device nfet_01v8 w 3 l 2 fingers 4 ring vss] \
]

set lines [list "# Written by tclsh sizing/size.tcl from its budgets and sizing/params.txt; do not edit."]
foreach {name about spec} $cells {
    lappend lines "" "# $about" "set cells($name) {"
    foreach {key value} $spec {
        lappend lines "    $key $value"
    }
    lappend lines "}"
}
set handle [open $output w]
puts $handle [join $lines \n]
close $handle

# Report
proc uA {value} { format %.3f [expr {$value * 1e6}] }
puts "branch current       = [uA $ib] uA"
puts "Rin                  = [format %.0f $rin_tt] ohm at tt ([format %.0f $rin_low] at ss)"
puts "M1 area              = [format %.1f [expr {$w1 * $l1}]] um2 for [format %.3f [expr {$sigma_v1 * 1e3}]] mV"
puts "sigma follower pair  = [uA $sigma_follower] uA"
puts "sigma M2 and M3      = [uA $sigma_m23] uA"
puts "sigma sources        = [uA $sigma_sources] uA"
puts "sigma Rdeg per source = [uA $sigma_rdeg] uA"
puts "source W             = $wp um at L = 1 um, Rdeg = [format %.0f $rdeg] ohm"
puts "Rmos W               = [expr {$wr * $units_r}] um at L = $lr um"
puts "body-tie resistors   = [format %.0f $rbody_tt] ohm each"
puts "M3 ratio             = $ratio"
foreach vctrl {1.5 1.2} {
    puts "gain_tt_[string map {. p} $vctrl] = [format %.4f [predict $vctrl]]"
}
