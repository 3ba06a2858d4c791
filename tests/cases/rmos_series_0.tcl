# MOSFET resistor of no units in series
set cells(rmos_series_0) {
    primitive rmos_array
    device nfet_01v8_lvt
    w 4.35
    l 2
    fingers 1
    units 2
    series 0
    dummies 1
    ring body
}
