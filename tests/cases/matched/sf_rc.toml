# cccs_sf extracted with wire resistance, which tests/matched_nets.test reads
# back; the sign-off itself extracts it with capacitance only
include = "signoff/cccs.limits.toml"
name = "cccs_sf_rc"

[library]
cells = ["cccs_sf"]
layout = "build/mag/{cell}.mag"
schematic = "build/spice/{cell}.spice"
lef = ["build/lef/{cell}.lef"]

[[cell]]
name = "cccs_sf"
parasitics = "rc"
