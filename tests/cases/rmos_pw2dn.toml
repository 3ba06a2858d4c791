# The extracted block with the p-well to deep n-well junction of Rmos, one
# variant of tests/cases/rmos_pw2dn.tcl at a time (MOSFET resistor cell, The
# extracted cell in the block):
#   signoff sim tests/cases/rmos_pw2dn.toml tune --schematic --corner ss -D variant=diode
# No row of the specification is judged here.
include = "signoff/cccs.limits.toml"
name = "cccs_rmos_pw2dn"

[vars]
variant = "extracted"

[library]
cells = ["cccs"]
schematic = "build/rmos_pw2dn/$variant/{cell}.spice"
layout = ""
lef = []

[spice]
options = "klu"

[[bench]]
name = "tune"
deck = "benches/tune.sp"
post = "tclsh benches/tune.tcl"
minutes = 10

[[bench]]
name = "ac"
deck = "benches/ac.sp"
post = "tclsh benches/ac.tcl"
minutes = 5

[[bench]]
name = "thd"
deck = "benches/thd.sp"
post = "tclsh benches/thd.tcl"
minutes = 15
