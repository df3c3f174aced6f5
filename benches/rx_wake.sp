* rx_wake: from power-down to settled RFOUT and GOUT with BIAS_EN and FAST_EN in the sequencer's order

.include cells/nerveless_rx.sp

xdut rfin out vdd vddg 0 ibias bias_en fast_en nerveless_rx

* powered up asleep; BIAS_EN rises at ten, which is time zero of every figure
* FAST_EN closes the bypass for tcharge, as the lna's wake bench drives it
.param ten=4u tcharge=3u tedge=0.2n

* one supply, each pin through its own bond wire with the soc's decoupling beside it
vsupply supply 0 pwl(0 0 1u {vdd})
rvdd supply vdd_wire 0.5
lvdd vdd_wire vdd 1n
cvdd vdd 0 10p
rvddg supply vddg_wire 0.5
lvddg vddg_wire vddg 1n
cvddg vddg 0 10p
ibias vdd ibias pwl(0 0 {ten} 0 {ten+10n} 1u)

* sequencer lines, each through a logic cell's output resistance
vbias_en bias_en_drive 0 pwl(0 0 {ten} 0 {ten+tedge} {dvdd})
rbias_en bias_en_drive bias_en 2k
vfast_en fast_en_drive 0 pwl(0 0 {ten} 0 {ten+tedge} {dvdd} {ten+tcharge} {dvdd} {ten+tcharge+tedge} 0)
rfast_en fast_en_drive fast_en 2k

* quiet 50 ohm port
vemf emf 0 0
rport emf rfin 50

* switch load
xcl out 0 cap_cmim w=5.75u l=5.75u
xrl out nl 0 rppd w=5u l=1.65u
vload nl 0 0

.control
save xdut.rfout xdut.xgm.gout xdut.nw xdut.outr
tran 10n 18u 0 10n

* final values 12 to 14 us after BIAS_EN; the times below are absolute and follow ten
meas tran rfout_final avg xdut.rfout from=16u to=18u
meas tran gout_final avg xdut.xgm.gout from=16u to=18u
let rfout_err = abs(v(xdut.rfout) - rfout_final)
let gout_err = abs(v(xdut.xgm.gout) - gout_final)
meas tran rfout_settle_s when rfout_err=5m cross=last
meas tran gout_settle_s when gout_err=5m cross=last
let rfout_wake_us = (rfout_settle_s - 4u)*1e6
let gout_wake_us = (gout_settle_s - 4u)*1e6
let wake_us = max(rfout_wake_us, gout_wake_us)

* a slow oscillation of the shared loop swings NW and drives OUTR from rail to rail
meas tran nw_max max xdut.nw from=12u to=18u
meas tran nw_min min xdut.nw from=12u to=18u
meas tran outr_max max xdut.outr from=12u to=18u
meas tran outr_min min xdut.outr from=12u to=18u
let nw_swing_mv = (nw_max - nw_min)*1e3
let outr_swing_mv = (outr_max - outr_min)*1e3
print wake_us rfout_wake_us gout_wake_us nw_swing_mv outr_swing_mv
.endc
.end
