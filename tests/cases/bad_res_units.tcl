# Resistor pair of three bars each, which cannot share a centroid
set cells(bad_res_units) {
    primitive respair
    device res_high_po
    w 1.41
    l 9.65
    units 3
    dummies 1
    ring vss
}
