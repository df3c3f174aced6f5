* dcout: settled output against VDD/2, with the error split by node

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
save vdd rfout xdut.outr xdut.ref xdut.g xdut.nw
tran 50n 24u 0 50n
let half = v(vdd)/2
let off = v(rfout) - half
let rep = v(xdut.outr) - v(xdut.ref)
let div = v(xdut.ref) - half
let gate = v(xdut.g) - v(xdut.ref)
let repmain = v(rfout) - v(xdut.outr)
meas tran off_v avg off from=22u to=24u
meas tran rep_v avg rep from=22u to=24u
meas tran div_v avg div from=22u to=24u
meas tran gate_v avg gate from=22u to=24u
meas tran repmain_v avg repmain from=22u to=24u
meas tran nwell_v avg xdut.nw from=22u to=24u
let nw_below = v(vdd) - v(xdut.nw)
meas tran nw_below_v avg nw_below from=22u to=24u
let vout_off_mv = off_v*1e3
let vout_err_mv = abs(off_v)*1e3
let replica_mv = rep_v*1e3
let divider_mv = div_v*1e3
let gate_mv = gate_v*1e3
let replica_to_main_mv = repmain_v*1e3
let nw_below_vdd_mv = nw_below_v*1e3
print vout_err_mv vout_off_mv replica_mv divider_mv gate_mv replica_to_main_mv nw_below_vdd_mv
.endc
.end
