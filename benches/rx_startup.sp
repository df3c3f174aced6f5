* rx_startup: 1 us supply ramp, time until RFOUT and GOUT each stay within 5 mV of their final values

.include cells/nerveless_rx.sp

xdut rfin out vdd vddg 0 ibias bias_en fast_en nerveless_rx

* one supply, each pin through its own bond wire with the soc's decoupling beside it
vsupply supply 0 pwl(0 0 1u {vdd})
rvdd supply vdd_wire 0.5
lvdd vdd_wire vdd 1n
cvdd vdd 0 10p
rvddg supply vddg_wire 0.5
lvddg vddg_wire vddg 1n
cvddg vddg 0 10p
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

* switch load
xcl out 0 cap_cmim w=5.75u l=5.75u
xrl out nl 0 rppd w=5u l=1.65u
vload nl 0 0

.control
save xdut.rfout xdut.xgm.gout xdut.nw
tran 20n 60u 0 20n

* final values over the last 4 us
meas tran rfout_final avg xdut.rfout from=56u to=60u
meas tran gout_final avg xdut.xgm.gout from=56u to=60u
let rfout_err = abs(v(xdut.rfout) - rfout_final)
let gout_err = abs(v(xdut.xgm.gout) - gout_final)
meas tran rfout_settle_s when rfout_err=5m cross=last
meas tran gout_settle_s when gout_err=5m cross=last
let rfout_settle_us = rfout_settle_s*1e6
let gout_settle_us = gout_settle_s*1e6
let settle_us = max(rfout_settle_us, gout_settle_us)

* the well over the last 10 us; a slow oscillation of the shared loop shows here first
meas tran nw_max max xdut.nw from=50u to=60u
meas tran nw_min min xdut.nw from=50u to=60u
let nw_swing_mv = (nw_max - nw_min)*1e3
print settle_us rfout_settle_us gout_settle_us nw_swing_mv
.endc
.end
