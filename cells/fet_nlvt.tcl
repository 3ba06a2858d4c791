# Unit nfet_01v8_lvt transistor in its own ring
set cells(fet_nlvt) {
    primitive fet
    device nfet_01v8_lvt
    w 2
    l 0.5
    fingers 2
    ring vss
}
