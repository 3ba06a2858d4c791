# Follower pair whose second row is one unit short
set cells(sf_ragged) {
    primitive sfpair
    device nfet_03v3_nvt
    w 5
    l 0.9
    fingers 2
    units 4
    pattern ABBA/BAA
    dummies 1
    ring vss
}
