# One fet whose 40 um fingers leave the middle of its island beyond the
# latch-up reach of the ring
set cells(fet_tall) {
    primitive fet
    device nfet_01v8
    w 40
    l 2
    fingers 16
    ring vss
}
