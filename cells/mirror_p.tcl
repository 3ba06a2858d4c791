# Ibias-style p-channel mirror: four units of 3/2 um each side, output widened 3 %
set cells(mirror_p) {
    primitive mirror
    device pfet_01v8_lvt
    w 3
    l 2
    fingers 2
    units 4
    ratio 1.03
    pattern ABBA/BAAB
    dummies 1
    ring vdd
}
