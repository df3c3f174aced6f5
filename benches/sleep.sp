* sleep: supply current in power-down from a settled transient, IBIAS switched off with BIAS_EN, then left on

.include cells/nerveless_lna.sp

xdut rfin rfout vdd 0 ibias bias_en fast_en nerveless_lna

* powered up awake, asleep from tsleep; ibias_sleep is the bench current left on in power-down
.param tsleep=16u ibias_sleep=0
vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 1u 1u {tsleep} 1u {tsleep+10n} {ibias_sleep})

* BIAS_EN falls at tsleep and FAST_EN stays low, each through a logic cell's output resistance
vbias_en bias_en_drive 0 pwl(0 0 1u {dvdd} {tsleep} {dvdd} {tsleep+0.2n} 0)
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
save i(vdd) vdd rfout xdut.ref xdut.nw xdut.g

* the slowest node in power-down is G, through Rg into Cc (under 1 us), so 30 us after tsleep
* leaves only leakage
tran 50n 56u 0 50n
let supply = -i(vdd)
meas tran supply_a avg supply from=46u to=56u
meas tran ref_v avg xdut.ref from=46u to=56u
let nw_below = v(vdd) - v(xdut.nw)
let rfout_below = v(vdd) - v(rfout)
meas tran nw_below_v avg nw_below from=46u to=56u
meas tran rfout_below_v avg rfout_below from=46u to=56u
meas tran gate_v avg xdut.g from=46u to=56u
let vdd_na = supply_a*1e9
let ref_mv = ref_v*1e3
let gate_mv = gate_v*1e3
let nw_below_vdd_mv = nw_below_v*1e3
let rfout_below_vdd_mv = rfout_below_v*1e3
print vdd_na ref_mv gate_mv nw_below_vdd_mv rfout_below_vdd_mv

alterparam ibias_sleep=1u
reset
tran 50n 56u 0 50n
let supply = -i(vdd)
meas tran supply_ibias_a avg supply from=46u to=56u
let vdd_ibias_na = supply_ibias_a*1e9
print vdd_ibias_na
.endc
.end
