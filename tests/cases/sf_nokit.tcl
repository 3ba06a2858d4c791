# Follower pair on a device that the kit does not have
set cells(sf_nokit) {
    primitive sfpair
    device nokit
    w 5
    l 0.9
    fingers 2
    units 4
    pattern ABBA/BAAB
    dummies 1
    ring vss
}
