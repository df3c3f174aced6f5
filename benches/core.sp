* core: lna_core alone, its loop closed at its ports, settled output against VDD/2

.include cells/nerveless_lna.sp

* both gates on the divider, loop joins made here as at the top level
xcore ref ref rfout outr outr nw nw ibias bias_en fast_en bias_off vdd 0 lna_core
xdivider vdd ref bias_off 0 lna_divider

vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 1u 1u)

* sequencer lines, awake from power-up: BIAS_EN rises with the logic supply and FAST_EN stays
* low, each through a logic cell's output resistance
vbias_en bias_en_drive 0 pwl(0 0 1u {dvdd})
rbias_en bias_en_drive bias_en 2k
vfast_en fast_en_drive 0 0
rfast_en fast_en_drive fast_en 2k

* mixer input load
xcl rfout 0 cap_cmim w=8.1u l=8.1u
xcs rfout nm cap_cmim w=36.5u l=36.5u
xrl nm 0 0 rppd w=1u l=7.5u

.control
save vdd rfout outr ref nw
tran 50n 16u 0 50n
let off = v(rfout) - v(vdd)/2
let rep = v(outr) - v(ref)
let fwd = v(vdd) - v(nw)
meas tran off_v avg off from=14u to=16u
meas tran rep_v avg rep from=14u to=16u
meas tran fwd_v avg fwd from=14u to=16u
let core_err_mv = abs(off_v)*1e3
let core_off_mv = off_v*1e3
let replica_mv = rep_v*1e3
let well_fwd_mv = fwd_v*1e3
print core_err_mv core_off_mv replica_mv well_fwd_mv
.endc
.end
