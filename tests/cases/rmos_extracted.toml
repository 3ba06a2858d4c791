# The tune bench on the block's netlist with cccs_rmos as Magic extracts it,
# one variant at a time from tests/cases/rmos_extracted.tcl (doc/cells_rmos.md):
#   signoff sim tests/cases/rmos_extracted.toml tune --schematic --corner ss -D variant=diode
# No row of the specification is judged here.
include = "signoff/cccs.limits.toml"
name = "cccs_rmos_extracted"

[vars]
variant = "extracted"

[library]
cells = ["cccs"]
schematic = "build/rmos_extracted/$variant/{cell}.spice"
layout = ""
lef = []

[[bench]]
name = "tune"
deck = "benches/tune.sp"
post = "tclsh benches/tune.tcl"
minutes = 2
