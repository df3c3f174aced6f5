kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "gain"
figure = "rf.gain_db"
min = 8
unit = "dB"
about = "gain at 2.44 GHz"

[[spec]]
name = "s11"
figure = "rf.s11_max_db"
max = -6
unit = "dB"
about = "worst S11 in band"

[[spec]]
name = "s11_stretch"
figure = "rf.s11_max_db"
max = -10
unit = "dB"
stretch = true
corners = ["tt"]
reason = "stretch goal stated at the typical corner"
about = "worst S11 in band, typical"

[[spec]]
name = "dc_error"
figure = "dcout.vout_err_mv"
max = 15
unit = "mV"
about = "|Vout - VDD/2|, untrimmed"

[[spec]]
name = "dc_sigma"
figure = "dcout.vout_off_mv"
max = 40
unit = "mV"
samples = 30
statistic = "sigma"

[[spec]]
name = "loop_phase_margin"
figure = "loop.pm_deg"
min = 55
unit = "deg"
about = "bias-loop phase margin"

[[spec]]
name = "power"
figure = "power.power_uw"
max = 500
unit = "uW"
corners = ["tt"]
