# test case: corners and rows of the datasheet tests, round numbers
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {dvdd = 1.2}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.14
temp = 0
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {dvdd = 1.14}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.26
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {dvdd = 1.26}

[[corner]]
name = "sf_cold"
process = "sf"
vdd = 1.14
temp = 0
params = {dvdd = 1.14}

[[corner]]
name = "fs_hot"
process = "fs"
vdd = 1.26
temp = 85
params = {dvdd = 1.26}

[[spec]]
name = "gain"
figure = "rf.gain_db"
min = 8
unit = "dB"
about = "gain at 2.44 GHz"

[[spec]]
name = "noise_figure"
figure = "noise.nf_db"
max = 7
unit = "dB"
about = "noise figure at 2.44 GHz"

[[spec]]
name = "power"
figure = "power.power_uw"
max = 500
unit = "uW"
corners = ["tt"]
about = "supply power"

[[spec]]
name = "dc_sigma"
figure = "dcout.vout_off_mv"
max = 40
unit = "mV"
samples = 30
statistic = "sigma"
about = "output DC sigma"

[[spec]]
name = "model_gain"
figure = "model.gain_err_db"
max = 1
unit = "dB"
about = "|model gain - transistor gain|"

[[spec]]
name = "s11_stretch"
figure = "rf.s11_max_db"
max = -10
unit = "dB"
stretch = true
corners = ["tt"]
about = "worst S11 in band, typical"

[[spec]]
name = "sleep_current_tt"
figure = "sleep.vdd_na"
max = 100
unit = "nA"
corners = ["tt"]
about = "VDD current in power-down, typical"

[[spec]]
name = "sleep_current"
figure = "sleep.vdd_na"
max = 1000
unit = "nA"
about = "VDD current in power-down"

[[spec]]
name = "wake_time"
figure = "wake.wake_us"
max = 5
unit = "us"
about = "wake-up time"

[[spec]]
name = "wake_junction"
figure = "wake.junction_max_ua"
max = 2.5
unit = "uA"
about = "largest current through the CTRL to NW join while waking"

[[spec]]
name = "wake_function"
figure = "wake.gain_db"
min = 8
unit = "dB"
about = "gain of a tone after the wake-up"

# measured outside this run, so it is on pending and has no value
[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
about = "failures of the sequencer's own bench"

[[spec]]
name = "logic_reset"
figure = "logic.unknown_outputs"
max = 0
corners = ["tt"]
about = "outputs still unknown after reset"

[[spec]]
name = "logic_slack_slow"
figure = "flow.slack_slow_ns"
min = 0
unit = "ns"
corners = ["tt"]
about = "worst slack at the slow library corner"

[[spec]]
name = "logic_slack_fast"
figure = "flow.slack_fast_ns"
min = 0
unit = "ns"
corners = ["tt"]
about = "worst slack at the fast library corner"

[[spec]]
name = "logic_routed"
figure = "flow.violations"
max = 0
corners = ["tt"]
about = "violations of the routed sequencer"

# wake-up with the sequencer
[[spec]]
name = "ready_time"
figure = "wakeup.ready_us"
max = 5
unit = "us"
about = "time from EN until READY"

[[spec]]
name = "ready_margin"
figure = "wakeup.ready_margin_us"
min = 0
unit = "us"
about = "READY time less the settling time"

[[spec]]
name = "wakeup_function"
figure = "wakeup.gain_db"
min = 8
unit = "dB"
about = "gain of a tone after READY"
