# The longest row of fingers, each as tall as the latch-up reach of the ring allows
set cells(fet_long) {
    primitive fet
    device nfet_01v8
    w 26.65
    l 2
    fingers 64
    ring vss
}
