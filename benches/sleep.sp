* sleep: VDD current in power-down from a settled transient, the part dropped in CHARGE

.include cells/nerveless_lna.sp

xdut rfin rfout vdd 0 ibias bias_en fast_en nerveless_lna

* BIAS_EN and FAST_EN rise at ten, as the sequencer enters CHARGE, and both fall at tsleep with
* the bypass still closed; IBIAS follows BIAS_EN and comes back at tibias for the second VDD figure
.param ten=1.5u tsleep={ten+1.5u} tibias={tsleep+25u} tedge=0.2n
vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 {ten} 0 {ten+10n} 1u {tsleep} 1u {tsleep+10n} 0 {tibias} 0 {tibias+10n} 1u)

* sequencer lines, each through a logic cell's output resistance
vbias_en bias_en_drive 0 pwl(0 0 {ten} 0 {ten+tedge} {dvdd} {tsleep} {dvdd} {tsleep+tedge} 0)
rbias_en bias_en_drive bias_en 2k
vfast_en fast_en_drive 0 pwl(0 0 {ten} 0 {ten+tedge} {dvdd} {tsleep} {dvdd} {tsleep+tedge} 0)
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

* the slowest node in power-down is G, through Rg into Cc (0.9 us at ss_cold), so 20 us after
* tsleep leaves only leakage; the windows follow tsleep and tibias
tran 50n 38u 0 50n
let supply = -i(vdd)
meas tran supply_a avg supply from=23u to=28u
meas tran supply_ibias_a avg supply from=33u to=38u
meas tran ref_v avg xdut.ref from=23u to=28u
let nw_below = v(vdd) - v(xdut.nw)
let rfout_below = v(vdd) - v(rfout)
meas tran nw_below_v avg nw_below from=23u to=28u
meas tran rfout_below_v avg rfout_below from=23u to=28u
meas tran gate_v avg xdut.g from=23u to=28u
let vdd_na = supply_a*1e9
let vdd_ibias_na = supply_ibias_a*1e9
let ref_mv = ref_v*1e3
let gate_mv = gate_v*1e3
let nw_below_vdd_mv = nw_below_v*1e3
let rfout_below_vdd_mv = rfout_below_v*1e3
print vdd_na vdd_ibias_na ref_mv gate_mv nw_below_vdd_mv rfout_below_vdd_mv
.endc
.end
