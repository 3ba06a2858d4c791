# DFT and THD checks against hand calculations
package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] sizing study thd.tcl]

# Samples of i = g1 v + g2 v^2 + g3 v^3 with v = A sin(theta)
proc polynomial {g1 g2 g3 amplitude {count 64}} {
    set pi [expr {acos(-1.0)}]
    set samples {}
    for {set k 0} {$k < $count} {incr k} {
        set v [expr {$amplitude * sin(2.0 * $pi * $k / $count)}]
        lappend samples [expr {$g1 * $v + $g2 * $v * $v + $g3 * $v * $v * $v}]
    }
    return $samples
}

proc close_to {expected measured tolerance} {
    expr {abs($measured - $expected) <= $tolerance * abs($expected)}
}

# Values near the triode resistor (233 uS, 45 mV)
set g1 233e-6
set amplitude 0.045

# Cubic
# The fundamental also picks up 3 g3 A^3 / 4, so the exact ratio is
# g3 A^2 / (4 g1 + 3 g3 A^2). g3 is large here so that the two forms differ.
test cubic-exact {HD3 of a strong cubic matches the exact hand calculation} -body {
    set g3 [expr {0.1 * $g1 / ($amplitude * $amplitude)}]
    set expected [expr {$g3 * $amplitude**2 / (4.0 * $g1 + 3.0 * $g3 * $amplitude**2)}]
    set hd3 [dict get [thd::figures [polynomial $g1 0 $g3 $amplitude]] hd3]
    close_to $expected $hd3 0.01
} -result 1

test cubic-small {HD3 of a weak cubic matches g3 A^2 / (4 g1)} -body {
    set g3 [expr {0.001 * $g1 / ($amplitude * $amplitude)}]
    set expected [expr {$g3 * $amplitude**2 / (4.0 * $g1)}]
    set hd3 [dict get [thd::figures [polynomial $g1 0 $g3 $amplitude]] hd3]
    close_to $expected $hd3 0.01
} -result 1

test cubic-factor-two {an HD3 off by a factor of 2 fails the comparison} -body {
    set g3 [expr {0.001 * $g1 / ($amplitude * $amplitude)}]
    set expected [expr {$g3 * $amplitude**2 / (4.0 * $g1)}]
    set hd3 [dict get [thd::figures [polynomial $g1 0 $g3 $amplitude]] hd3]
    list [close_to $expected [expr {2.0 * $hd3}] 0.01] [close_to $expected [expr {0.5 * $hd3}] 0.01]
} -result {0 0}

test cubic-thd {with only a cubic, THD equals HD3} -body {
    set g3 [expr {0.01 * $g1 / ($amplitude * $amplitude)}]
    set figures [thd::figures [polynomial $g1 0 $g3 $amplitude]]
    close_to [dict get $figures hd3] [dict get $figures thd] 1e-6
} -result 1

# Quadratic
test quadratic {HD2 of a quadratic is g2 A / (2 g1)} -body {
    set g2 [expr {0.02 * $g1 / $amplitude}]
    set expected [expr {$g2 * $amplitude / (2.0 * $g1)}]
    set figures [thd::figures [polynomial $g1 $g2 0 $amplitude]]
    list [close_to $expected [dict get $figures thd] 0.01] [expr {[dict get $figures hd3_db] < -200}]
} -result {1 1}

test linear {a linear resistor has no distortion} -body {
    expr {[dict get [thd::figures [polynomial $g1 0 0 $amplitude]] thd_db] < -200}
} -result 1

# Bad input
test missing-input {no samples fail} -body {
    thd::figures {}
} -returnCodes error -match glob -result {thd: need more than 18 samples, got 0}

test short-input {too few samples for harmonic 9 fail} -body {
    thd::figures [lrange [polynomial $g1 0 0 $amplitude] 0 17]
} -returnCodes error -match glob -result {thd: need more than 18 samples, got 18}

test garbled-number {a garbled sample fails} -body {
    thd::figures [lreplace [polynomial $g1 0 0 $amplitude] 5 5 1.2e-0x5]
} -returnCodes error -result {thd: sample 5 is not a number: '1.2e-0x5'}

test not-finite {a nan sample fails} -body {
    thd::figures [lreplace [polynomial $g1 0 0 $amplitude] 7 7 nan]
} -returnCodes error -result {thd: sample 7 is not a number: 'nan'}

test no-fundamental {all-zero samples fail} -body {
    thd::figures [lrepeat 64 0.0]
} -returnCodes error -result {thd: no fundamental in the samples}

# tcltest alone exits 0 on failures
set failed 0
proc ::tcltest::cleanupTestsHook {} {
    set ::failed $::tcltest::numTests(Failed)
}
cleanupTests
exit [expr {$failed > 0}]
