* array: unit finger pair and loop figures at the bias point, for the error budget

.include cells/nerveless_lna.sp

* array with its own loop and divider; the main gate is driven from REF for A0
xarray g ref out outr nw vdd 0 lna_array
xerramp ref sense nw ibias vdd 0 lna_erramp
xdivider vdd ref 0 lna_divider
vg g ref dc 0 ac 1
vinj sense outr dc 0 ac 0

vdd vdd 0 {vdd}
ibias vdd ibias 1u

* mixer input load
xcl out 0 cap_cmim w=8.1u l=8.1u
xcs out nm cap_cmim w=36.5u l=36.5u
xrl nm 0 0 rppd w=1u l=7.5u

* length sensitivity: lone unit devices at the same bias, 2 nm apart
vtn1 tn1 0 {vdd/2}
vtn2 tn2 0 {vdd/2}
vtp1 tp1 0 {vdd/2}
vtp2 tp2 0 {vdd/2}
xtn1 tn1 ref 0 0 sg13_lv_nmos w=0.72u l=0.300u ng=1
xtn2 tn2 ref 0 0 sg13_lv_nmos w=0.72u l=0.302u ng=1
xtp1 tp1 ref vdd nw sg13_lv_pmos w=1.84u l=0.300u ng=2
xtp2 tp2 ref vdd nw sg13_lv_pmos w=1.84u l=0.302u ng=2

.control
op
let vdd = v(vdd)
let id_unit = @n.xarray.xm1.xn.nsg13_lv_nmos[ids]
let gm_n = @n.xarray.xm1.xn.nsg13_lv_nmos[gm]
let gm_p = @n.xarray.xm1.xp.nsg13_lv_pmos[gm]
let gds_n = @n.xarray.xm1.xn.nsg13_lv_nmos[gds]
let gds_p = @n.xarray.xm1.xp.nsg13_lv_pmos[gds]
let w_n = 0.72e-6
let l_n = 0.3e-6
let w_p = 1.84e-6
let l_p = 0.3e-6
let sl_n = -(i(vtn2) - i(vtn1))/(i(vtn1)*2e-9)
let sl_p = -(i(vtp2) - i(vtp1))/(i(vtp1)*2e-9)
let n_main = 8
let n_rep = 6
let ea_w1 = 10e-6
let ea_l1 = 1e-6
let ea_w3 = 1e-6
let ea_l3 = 2e-6
let ea_gm1 = @n.xerramp.xm1.nsg13_lv_nmos[gm]
let ea_gm3 = @n.xerramp.xm3.nsg13_lv_pmos[gm]
* estimate: sigma(R)/R of a 1 um x 460 um rppd body from the card's 1.5 % um scaling
let div_sigma_r = 0.015/sqrt(460)
let sys_ea = v(outr) - v(ref)
let sys_rep = v(out) - v(outr)
let sys_div = v(ref) - vdd/2
let ea_a = @n.xerramp.xm3.nsg13_lv_pmos[ids] + @n.xerramp.xm4.nsg13_lv_pmos[ids] + @n.xerramp.xm6.nsg13_lv_pmos[ids]
let other_power = (ea_a + @n.xerramp.xmb.nsg13_lv_nmos[ids] + abs(@n.xdivider.xrt.nr1[ibody]))*vdd
let nwell = v(nw)
print vdd id_unit gm_n gm_p gds_n gds_p w_n l_n w_p l_p sl_n sl_p n_main n_rep
print ea_w1 ea_l1 ea_w3 ea_l3 ea_gm1 ea_gm3 div_sigma_r sys_ea sys_rep sys_div other_power

* main dc gain from the gate
ac lin 1 10 10
let a0 = abs(v(out))
print a0

* dc loop gain at the sense input, and the error it corrects
alter @vg[acmag] = 0
alter @vinj[acmag] = 1
ac lin 1 10 10
let loop_gain = abs(v(outr)/v(sense))
let plant = abs(v(outr)/v(nw))
let sys_loop = plant*(op1.vdd - op1.nwell)
print loop_gain sys_loop

* gate side of the main stage at 2.44 GHz, miller part included
alter @vinj[acmag] = 0
alter @vg[acmag] = 1
ac lin 1 2.44e9 2.44e9
let ygate = -i(vg)
let c_gate_ff = imag(ygate)/(2*pi*2.44e9)*1e15
let r_gate_kohm = 1e-3/real(ygate)
print c_gate_ff r_gate_kohm
.endc
.end
