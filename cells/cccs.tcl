# Written by tclsh sizing/size.tcl from its budgets and sizing/params.txt; do not edit.

# follower pair M1, native, from the offset budget
set cells(cccs_sf) {
    primitive sfpair
    device nfet_03v3_nvt
    w 5
    l 0.9
    fingers 2
    units 20
    pattern ABBAABBAABBAABBAABBA/BAABBAABBAABBAABBAAB
    dummies 1
    ring vss
}

# M2 and M3 of one half, M3 widened for its lower drain, less the output source's shortfall
set cells(cccs_m23) {
    primitive mirror
    device nfet_01v8
    w 2.4
    l 2
    fingers 2
    units 4
    ratio 1.03333333333
    pattern ABBA/BAAB
    dummies 1
    ring vss
}

# a pair of sources, the two followers' or the two outputs', from the offset budget
set cells(cccs_psrc) {
    primitive sfpair
    device pfet_01v8_lvt
    w 5
    l 1
    fingers 2
    units 16
    pattern ABBAABBAABBAABBA/BAABBAABBAABBAAB
    dummies 1
    ring vdd
}

# single degenerated sources and the reference diode, as the pair
set cells(cccs_pbias) {
    primitive fet
    device pfet_01v8_lvt
    w 5
    l 1
    fingers 32
    ring vdd
}

# degeneration of a pair of sources, 300 mV
set cells(cccs_rdeg) {
    primitive respair
    device res_high_po
    w 1.41
    l 15.075
    units 2
    dummies 1
    ring vss
}

# degeneration of a single source
set cells(cccs_rdeg1) {
    primitive res
    device res_high_po
    w 1.41
    l 15.075
    units 2
    ring vss
}

# input resistors
set cells(cccs_rin) {
    primitive respair
    device res_high_po
    w 1.41
    l 9.650
    units 2
    dummies 1
    ring vss
}

# MOSFET resistor, body tied to its own p-well
set cells(cccs_rmos) {
    primitive rmos_array
    device nfet_01v8_lvt
    w 4.47
    l 2
    fingers 1
    units 2
    series 1
    dummies 1
    ring body
}

# body-tie pair from the buffer outputs to the Rmos p-well
set cells(cccs_rbody) {
    primitive respair
    device res_high_po
    w 0.69
    l 41.570
    units 4
    dummies 1
    ring vss
}

# NMOS output cascode
set cells(cccs_ncas) {
    primitive fet
    device nfet_01v8
    w 3
    l 1
    fingers 16
    ring vss
}

# PMOS output cascode
set cells(cccs_pcas) {
    primitive fet
    device pfet_01v8_lvt
    w 3
    l 1
    fingers 16
    ring vdd
}

# ibias diode
set cells(cccs_nref) {
    primitive fet
    device nfet_01v8
    w 3
    l 2
    fingers 1
    ring vss
}

# mirror of ibias to the branch current
set cells(cccs_nmul) {
    primitive fet
    device nfet_01v8
    w 3
    l 2
    fingers 4
    ring vss
}

# signal-ground reference diode, folded to 4.8 um fingers, in the model bin of 3 um, to fit a bias row
set cells(cccs_nsg) {
    primitive fet
    device nfet_01v8
    w 4.8
    l 2
    fingers 30
    ring vss
}

# NMOS cascode bias diode
set cells(cccs_ncb) {
    primitive fet
    device nfet_01v8
    w 3
    l 2
    fingers 2
    ring vss
}

# PMOS cascode bias diode
set cells(cccs_pcb) {
    primitive fet
    device pfet_01v8_lvt
    w 3
    l 1
    fingers 2
    ring vdd
}

# signal-ground follower
set cells(cccs_sgf) {
    primitive fet
    device nfet_03v3_nvt
    w 5
    l 0.6
    fingers 6
    ring vss
}

# signal-ground shunt device
set cells(cccs_sgs) {
    primitive fet
    device nfet_01v8
    w 3
    l 2
    fingers 4
    ring vss
}
