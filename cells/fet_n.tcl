# Unit nfet_01v8 transistor in its own ring
set cells(fet_n) {
    primitive fet
    device nfet_01v8
    w 2
    l 0.5
    fingers 4
    ring vss
}
