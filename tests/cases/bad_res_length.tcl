# Resistor pair with a bar length off the 5 nm grid
set cells(bad_res_length) {
    primitive respair
    device res_high_po
    w 1.41
    l 9.652
    units 2
    dummies 1
    ring vss
}
