# MOSFET resistor of no units
set cells(rmos_units_0) {
    primitive rmos_array
    device nfet_01v8_lvt
    w 4.35
    l 2
    fingers 1
    units 0
    series 1
    dummies 1
    ring body
}
