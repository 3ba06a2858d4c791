# Follower pair with five units of A and three of B
set cells(sf_unequal) {
    primitive sfpair
    device nfet_03v3_nvt
    w 5
    l 0.9
    fingers 2
    units 4
    pattern ABBA/BAAA
    dummies 1
    ring vss
}
