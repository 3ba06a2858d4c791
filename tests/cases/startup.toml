# Copies of the startup bench that tests/benches.test runs through signoff
# sim. No row of the specification names these benches, so signoff judges
# none of their figures.
include = "signoff/cccs.limits.toml"
name = "cccs_startup_cases"

[library]
cells = ["cccs"]
schematic = "build/spice/{cell}.spice"
layout = ""
lef = []

[[bench]]
name = "startup_ibias_off"
deck = "tests/cases/startup_ibias_off.sp"
minutes = 2

[[bench]]
name = "startup_vcp_held"
deck = "tests/cases/startup_vcp_held.sp"
minutes = 2

[[bench]]
name = "startup_missing_net"
deck = "tests/cases/startup_missing_net.sp"
minutes = 2
