* power: supply power from a settled transient, split at the top-level nets

.include cells/nerveless_lna.sp

* nerveless_lna built from its blocks, with ammeters at the divider, IBIAS and the CTRL to NW join
xmatch rfin m 0 lna_match
xcoupling m g ref 0 lna_coupling
xcore g ref rfout outr outr ctrl nw ibias bias_en fast_en bias_off vdd 0 lna_core
xwires g ref rfout nw 0 lna_wires
xdivider vdiv ref bias_off 0 lna_divider
vdivider vdd vdiv 0
vwell ctrl nw 0

vdd vdd 0 pwl(0 0 1u {vdd})
vbias vdd vbias 0
ibias vbias ibias pwl(0 0 1u 1u)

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
save vdd i(vdd) i(vdivider) i(vbias) i(vwell) i(vbias_en)
tran 50n 24u 0 50n

* averaged over the last 4 us; the forward-biased p+ junctions feed NW, whose current leaves through CTRL
let watts = -i(vdd)*v(vdd)
let supply = -i(vdd)
let divider = i(vdivider)
let bias = i(vbias)
let nwell = -i(vwell)
meas tran power_w avg watts from=20u to=24u
meas tran supply_a avg supply from=20u to=24u
meas tran divider_a avg divider from=20u to=24u
meas tran ibias_a avg bias from=20u to=24u
meas tran nwell_a avg nwell from=20u to=24u

* the enable's pull-down draws from the sequencer's supply, not from VDD
let enable = -i(vbias_en)
meas tran enable_a avg enable from=20u to=24u
let enable_ua = enable_a*1e6
let power_uw = power_w*1e6
let supply_ua = supply_a*1e6
let divider_ua = divider_a*1e6
let ibias_ua = ibias_a*1e6
let core_ua = supply_ua - divider_ua - ibias_ua
let nwell_na = nwell_a*1e9
print power_uw supply_ua core_ua divider_ua ibias_ua nwell_na enable_ua
.endc
.end
