# M2/M3-style n-channel mirror: four units of 3/2 um each side, output widened 3 %
set cells(mirror_n) {
    primitive mirror
    device nfet_01v8
    w 3
    l 2
    fingers 2
    units 4
    ratio 1.03
    pattern ABBA/BAAB
    dummies 1
    ring vss
}
