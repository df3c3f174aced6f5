* split: supply current of each branch inside the core, schematic only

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

* device probes reach into the schematic core, so this deck runs with --schematic only
.control
echo netlist: schematic core
save i(vdd) @n.xdut.xcore.xerramp.xmb.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xarray.xm1.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xarray.xm2.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xarray.xm3.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xarray.xm4.xn.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xarray.xm5.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xarray.xm6.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xarray.xm7.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xarray.xm8.xn.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xarray.xr1.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xarray.xr2.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xarray.xr3.xn.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xarray.xr4.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xarray.xr5.xn.nsg13_lv_nmos[ids] @n.xdut.xcore.xarray.xr6.xn.nsg13_lv_nmos[ids]
save @n.xdut.xcore.xerramp.xmt.nsg13_lv_nmos[ids] @n.xdut.xcore.xerramp.xm6.nsg13_lv_pmos[ids]
tran 50n 24u 0 50n

let main = @n.xdut.xcore.xarray.xm1.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xarray.xm2.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xarray.xm3.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xarray.xm4.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xarray.xm5.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xarray.xm6.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xarray.xm7.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xarray.xm8.xn.nsg13_lv_nmos[ids]
let replica = @n.xdut.xcore.xarray.xr1.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xarray.xr2.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xarray.xr3.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xarray.xr4.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xarray.xr5.xn.nsg13_lv_nmos[ids] + @n.xdut.xcore.xarray.xr6.xn.nsg13_lv_nmos[ids]
let erramp = @n.xdut.xcore.xerramp.xmt.nsg13_lv_nmos[ids] + @n.xdut.xcore.xerramp.xm6.nsg13_lv_pmos[ids]
let bias = @n.xdut.xcore.xerramp.xmb.nsg13_lv_nmos[ids]
let supply = -i(vdd)
meas tran main_a avg main from=20u to=24u
meas tran replica_a avg replica from=20u to=24u
meas tran erramp_a avg erramp from=20u to=24u
meas tran ibias_a avg bias from=20u to=24u
meas tran supply_a avg supply from=20u to=24u
let main_ua = main_a*1e6
let replica_ua = replica_a*1e6
let erramp_ua = erramp_a*1e6
let ibias_ua = ibias_a*1e6
let supply_ua = supply_a*1e6
print main_ua replica_ua erramp_ua ibias_ua supply_ua
.endc
.end
