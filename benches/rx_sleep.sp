* rx_sleep: VDD and VDDG pin currents of the front end in power-down, from a settled transient

.include cells/nerveless_rx.sp

xdut rfin out vdd vddg 0 ibias bias_en fast_en nerveless_rx

* awake from power-up; BIAS_EN falls at tsleep and IBIAS with it, FAST_EN stays low
.param tsleep=4u tedge=0.2n

* one supply, each pin through its own bond wire with the soc's decoupling beside it
vsupply supply 0 pwl(0 0 1u {vdd})
rvdd supply vdd_wire 0.5
lvdd vdd_wire vdd 1n
cvdd vdd 0 10p
rvddg supply vddg_wire 0.5
lvddg vddg_wire vddg 1n
cvddg vddg 0 10p
ibias vdd ibias pwl(0 0 1u 1u {tsleep} 1u {tsleep+10n} 0)

* sequencer lines, each through a logic cell's output resistance
vbias_en bias_en_drive 0 pwl(0 0 1u {dvdd} {tsleep} {dvdd} {tsleep+tedge} 0)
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
save vdd i(lvdd) i(lvddg) xdut.nw xdut.xgm.gg xdut.xgm.gout

* the slowest node in power-down is G, through Rg into Cc (0.9 us at ss_cold), so 20 us after
* tsleep leaves only leakage; the pin currents are read past the decoupling
tran 50n 29u 0 50n
let vdd_pin = i(lvdd)
let vddg_pin = i(lvddg)
meas tran vdd_a avg vdd_pin from=24u to=29u
meas tran vddg_a avg vddg_pin from=24u to=29u
let nw_below = v(vdd) - v(xdut.nw)
let gout_below = v(vdd) - v(xdut.xgm.gout)
meas tran nw_below_v avg nw_below from=24u to=29u
meas tran gout_below_v avg gout_below from=24u to=29u
meas tran gg_v avg xdut.xgm.gg from=24u to=29u
let vdd_na = vdd_a*1e9
let vddg_na = vddg_a*1e9
let sleep_na = vdd_na + vddg_na
let nw_below_vdd_mv = nw_below_v*1e3
let gout_below_vdd_mv = gout_below_v*1e3
let gg_mv = gg_v*1e3
print sleep_na vdd_na vddg_na nw_below_vdd_mv gout_below_vdd_mv gg_mv
.endc
.end
