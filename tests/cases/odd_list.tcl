# Garbled: the dict has a key without a value
set cells(odd_list) {
    primitive fet
    device nfet_01v8
    w
}
