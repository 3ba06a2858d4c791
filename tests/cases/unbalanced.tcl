# Garbled: the closing brace is missing
set cells(unbalanced) {
    primitive fet
    device nfet_01v8
    w 3
    l 2
