# The mc bench on the block's schematic with the top cell's instances in
# reverse order, from tests/cases/reversed.tcl. No row of the specification is
# judged here.
#   signoff sim tests/cases/reversed.toml mc --schematic
include = "signoff/cccs.limits.toml"
name = "cccs_reversed"

[library]
cells = ["cccs"]
schematic = "build/reversed/{cell}.spice"
layout = ""
lef = []

[spice]
options = "klu"

[[bench]]
name = "mc"
deck = "benches/mc.sp"
minutes = 5
