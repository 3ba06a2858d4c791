# Unit nfet_03v3_nvt transistor in its own ring
set cells(fet_nvt) {
    primitive fet
    device nfet_03v3_nvt
    w 2
    l 0.6
    fingers 2
    ring vss
}
