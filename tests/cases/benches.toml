# Decks that tests/benches.test runs through signoff sim, and the operating
# point behind the hand estimate of the noise (doc/noise.md). No row of the
# specification names these benches, so signoff judges none of their figures.
include = "signoff/cccs.limits.toml"
name = "cccs_cases"

[library]
cells = ["cccs"]
schematic = "build/spice/{cell}.spice"
layout = ""
lef = []

[[bench]]
name = "trim"
deck = "tests/cases/trim.sp"
minutes = 2

[[bench]]
name = "gain_ac"
deck = "tests/cases/gain_ac.sp"
minutes = 2

[[bench]]
name = "noise_op"
deck = "tests/cases/noise_op.sp"
minutes = 2

[[bench]]
name = "phase_ac"
deck = "tests/cases/phase_ac.sp"
minutes = 2

[[bench]]
name = "mc_nominal"
deck = "benches/mc.sp"
minutes = 2

[[bench]]
name = "mc_shifted"
deck = "tests/cases/mc_shifted.sp"
minutes = 2

[[bench]]
name = "mc_boosted"
deck = "tests/cases/mc_boosted.sp"
minutes = 2
