# Short res_high_po bars for the layout check's cases
set cells(respair_2) {
    primitive respair
    device res_high_po
    w 0.69
    l 2
    units 2
    dummies 1
    ring vss
}

set cells(res_2) {
    primitive res
    device res_high_po
    w 0.69
    l 2
    units 2
    ring vss
}
