# MOSFET resistor on a device that the kit does not have
set cells(rmos_nokit) {
    primitive rmos_array
    device nokit
    w 4.35
    l 2
    fingers 1
    units 2
    series 1
    dummies 1
    ring body
}
