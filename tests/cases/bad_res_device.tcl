# Resistor pair of a device the kit does not have
set cells(bad_res_device) {
    primitive respair
    device nokit
    w 1.41
    l 9.65
    units 2
    dummies 1
    ring vss
}
