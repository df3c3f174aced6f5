* power: supply power from a settled transient, with each branch

.include cells/nerveless_lna.sp

xdut rfin rfout vdd 0 ibias nerveless_lna

vdd vdd 0 pwl(0 0 1u {vdd})
ibias vdd ibias pwl(0 0 1u 1u)

* quiet 50 ohm port
vemf emf 0 0
rport emf rfin 50

* mixer input load
xcl rfout 0 cap_cmim w=8.1u l=8.1u
xcs rfout nm cap_cmim w=36.5u l=36.5u
xrl nm 0 0 rppd w=1u l=7.5u

.control
save i(vdd) vdd @n.xdut.xerramp.xmb.nsg13_lv_nmos[ids]
save @n.xdut.xarray.xm1.xn.nsg13_lv_nmos[ids] @n.xdut.xarray.xm2.xn.nsg13_lv_nmos[ids] @n.xdut.xarray.xm3.xn.nsg13_lv_nmos[ids] @n.xdut.xarray.xm4.xn.nsg13_lv_nmos[ids] @n.xdut.xarray.xm5.xn.nsg13_lv_nmos[ids] @n.xdut.xarray.xm6.xn.nsg13_lv_nmos[ids] @n.xdut.xarray.xm7.xn.nsg13_lv_nmos[ids] @n.xdut.xarray.xm8.xn.nsg13_lv_nmos[ids] @n.xdut.xarray.xr1.xn.nsg13_lv_nmos[ids] @n.xdut.xarray.xr2.xn.nsg13_lv_nmos[ids] @n.xdut.xarray.xr3.xn.nsg13_lv_nmos[ids] @n.xdut.xarray.xr4.xn.nsg13_lv_nmos[ids] @n.xdut.xarray.xr5.xn.nsg13_lv_nmos[ids] @n.xdut.xarray.xr6.xn.nsg13_lv_nmos[ids]
save @n.xdut.xerramp.xm3.nsg13_lv_pmos[ids] @n.xdut.xerramp.xm4.nsg13_lv_pmos[ids]
save @n.xdut.xerramp.xm6.nsg13_lv_pmos[ids] @n.xdut.xerramp.xm7.nsg13_lv_nmos[ids]
save @n.xdut.xdivider.xrt.nr1[ibody]
tran 50n 24u 0 50n

* branches, averaged over the last 4 us
let supply = -i(vdd)
let watts = -i(vdd)*v(vdd)
let main = @n.xdut.xarray.xm1.xn.nsg13_lv_nmos[ids] + @n.xdut.xarray.xm2.xn.nsg13_lv_nmos[ids] + @n.xdut.xarray.xm3.xn.nsg13_lv_nmos[ids] + @n.xdut.xarray.xm4.xn.nsg13_lv_nmos[ids] + @n.xdut.xarray.xm5.xn.nsg13_lv_nmos[ids] + @n.xdut.xarray.xm6.xn.nsg13_lv_nmos[ids] + @n.xdut.xarray.xm7.xn.nsg13_lv_nmos[ids] + @n.xdut.xarray.xm8.xn.nsg13_lv_nmos[ids]
let replica = @n.xdut.xarray.xr1.xn.nsg13_lv_nmos[ids] + @n.xdut.xarray.xr2.xn.nsg13_lv_nmos[ids] + @n.xdut.xarray.xr3.xn.nsg13_lv_nmos[ids] + @n.xdut.xarray.xr4.xn.nsg13_lv_nmos[ids] + @n.xdut.xarray.xr5.xn.nsg13_lv_nmos[ids] + @n.xdut.xarray.xr6.xn.nsg13_lv_nmos[ids]
let erramp = @n.xdut.xerramp.xm3.nsg13_lv_pmos[ids] + @n.xdut.xerramp.xm4.nsg13_lv_pmos[ids] + @n.xdut.xerramp.xm6.nsg13_lv_pmos[ids]
let bias = @n.xdut.xerramp.xmb.nsg13_lv_nmos[ids]
let divider = abs(@n.xdut.xdivider.xrt.nr1[ibody])
* well current leaves through the sink, which the second stage does not feed
let nwell = @n.xdut.xerramp.xm7.nsg13_lv_nmos[ids] - @n.xdut.xerramp.xm6.nsg13_lv_pmos[ids]
meas tran supply_a avg supply from=20u to=24u
meas tran power_w avg watts from=20u to=24u
meas tran main_a avg main from=20u to=24u
meas tran replica_a avg replica from=20u to=24u
meas tran erramp_a avg erramp from=20u to=24u
meas tran ibias_a avg bias from=20u to=24u
meas tran divider_a avg divider from=20u to=24u
meas tran nwell_a avg nwell from=20u to=24u
let power_uw = power_w*1e6
let main_ua = main_a*1e6
let replica_ua = replica_a*1e6
let erramp_ua = erramp_a*1e6
let ibias_ua = ibias_a*1e6
let divider_ua = divider_a*1e6
let nwell_na = nwell_a*1e9
let supply_ua = supply_a*1e6
print power_uw supply_ua main_ua replica_ua erramp_ua ibias_ua divider_ua nwell_na
.endc
.end
