* startup: 1 us supply ramp, time until the output stays within 5 mV of its final value

.include cells/nerveless_lna.sp

xdut rfin rfout vdd 0 ibias bias_en fast_en nerveless_lna

vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 1u 1u)

* sequencer lines, awake from power-up: BIAS_EN rises with the logic supply and FAST_EN stays
* low, each through a logic cell's output resistance
vbias_en bias_en_drive 0 pwl(0 0 1u {dvdd})
rbias_en bias_en_drive bias_en 2k
vfast_en fast_en_drive 0 0
rfast_en fast_en_drive fast_en 2k

* quiet 50 ohm port
vemf emf 0 0
rport emf rfin 50

* mixer input load
xcl rfout 0 cap_cmim w=8.1u l=8.1u
xcs rfout nm cap_cmim w=36.5u l=36.5u
xrl nm 0 0 rppd w=1u l=7.5u

.control
save rfout xdut.g xdut.ref xdut.nw
tran 20n 60u 0 20n
meas tran final_v avg v(rfout) from=56u to=60u
let err = abs(v(rfout) - final_v)
let gate = abs(v(xdut.g) - v(xdut.ref))
meas tran settle_s when err=5m cross=last
meas tran gate_1us_v find gate at=1u
meas tran gate_max_v max gate from=1u to=60u
meas tran gate_10us_v find gate at=10u
let settle_us = settle_s*1e6
let gate_ref_1us_mv = gate_1us_v*1e3
let gate_ref_10us_mv = gate_10us_v*1e3
let gate_ref_max_mv = gate_max_v*1e3
print settle_us gate_ref_1us_mv gate_ref_10us_mv gate_ref_max_mv
.endc
.end
