# Sets a variable, but no cells(NAME)
set cell {primitive fet device nfet_01v8 w 3 l 2 fingers 2 ring vss}
