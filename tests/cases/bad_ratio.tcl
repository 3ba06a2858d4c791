# Mirror with an output narrower than its reference
set cells(bad_ratio) {
    primitive mirror
    device nfet_01v8
    w 3
    l 2
    fingers 2
    units 4
    ratio 0.99
    pattern ABBA/BAAB
    dummies 1
    ring vss
}
