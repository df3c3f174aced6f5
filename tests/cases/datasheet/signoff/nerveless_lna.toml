include = "signoff/nerveless_lna.limits.toml"

[library]
cells = ["lna_match", "lna_coupling", "lna_core", "lna_divider"]
schematic = "cells/{cell}.sp"

[[cell]]
name = "lna_core"
layout = "build/gds/lna_core.gds"

[[bench]]
name = "rf"
deck = "benches/rf.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "power"
deck = "benches/power.sp"

[[bench]]
name = "dcout"
deck = "benches/dcout.sp"

[[bench]]
name = "model"
command = "python3 -m lna.model"
cell = ["lna_match", "lna_coupling", "lna_core", "lna_divider"]

[[bench]]
name = "sleep"
deck = "benches/sleep.sp"

[[bench]]
name = "wake"
deck = "benches/wake.sp"
post = "python3 -m lna.post tran"

[[bench]]
name = "wakeup"
deck = "benches/wakeup.sp"
post = "python3 -m lna.post wakeup"

[[bench]]
name = "flow"
command = "bash flow/timing.sh"

[[bench]]
name = "logic"
command = "bash rtl/tb/run.sh"
