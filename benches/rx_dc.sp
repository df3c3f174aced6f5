* rx_dc: settled GOUT and RFOUT against VDD/2, and the transconductor's power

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
save vdd vddg i(lvddg) xdut.rfout xdut.xgm.gout xdut.nw
tran 50n 24u 0 50n

* VDD/2 is half the VDD pin, after its bond wire, as the lna's dcout bench takes it at its pin
let half = v(vdd)/2
let gout_off = v(xdut.xgm.gout) - half
let rfout_off = v(xdut.rfout) - half
let gout_rfout = v(xdut.xgm.gout) - v(xdut.rfout)
let nw_below = v(vdd) - v(xdut.nw)
meas tran gout_off_v avg gout_off from=22u to=24u
meas tran rfout_off_v avg rfout_off from=22u to=24u
meas tran gout_rfout_v avg gout_rfout from=22u to=24u
meas tran nw_below_v avg nw_below from=22u to=24u

* the pin's current past its decoupling, so the transconductor and its divider alone
let gm_watts = i(lvddg)*v(vddg)
meas tran gm_power_w avg gm_watts from=22u to=24u

let gout_off_mv = gout_off_v*1e3
let gout_err_mv = abs(gout_off_v)*1e3
let rfout_off_mv = rfout_off_v*1e3
let gout_rfout_mv = gout_rfout_v*1e3
let nw_below_vdd_mv = nw_below_v*1e3
let gm_power_uw = gm_power_w*1e6
print gout_err_mv gout_off_mv rfout_off_mv gout_rfout_mv nw_below_vdd_mv gm_power_uw
.endc
.end
