# Short MOSFET resistor for the layout check's cases
set cells(rmos_2) {
    primitive rmos_array
    device nfet_01v8_lvt
    w 2
    l 1
    fingers 1
    units 2
    series 1
    dummies 1
    ring body
}
