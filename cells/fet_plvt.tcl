# Unit pfet_01v8_lvt transistor in its own ring
set cells(fet_plvt) {
    primitive fet
    device pfet_01v8_lvt
    w 2
    l 0.35
    fingers 3
    ring vdd
}
