kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.14
temp = 0

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.26
temp = 85

[library]
cells = ["lna_core"]
schematic = "cells/{cell}.sp"
layout = "build/gds/{cell}.gds"

[[bench]]
name = "core"
deck = "benches/core.sp"

[[spec]]
name = "core_dc_error"
figure = "core.core_err_mv"
max = 15
unit = "mV"
about = "|Vout - VDD/2| of the core alone"
